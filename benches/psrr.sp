altrefbuffer supply rejection, enables high

.include $ROOT/build/altref_top.spice

vdda vdda 0 dc {vdd} ac 1
vddd vddd 0 dc {vdig}

vref ref_source 0 dc 0.6
rref ref_source vref 10k

ven en_source 0 dc {vdig}
rstart en_source en_start 50
rbias en_source en_bias 50
ramp en_source en_amp 50

xtop vdda 0 vref vout en_start en_bias en_amp altref_top
cload vout 0 2p

.control
save v(vout) i(vdda)
op
let iq_ua = -i(vdda)*1e6
let vout_v = v(vout)
echo "op_iq_ua = $&iq_ua"
echo "op_vout_v = $&vout_v"

* An operating point in the zero-current state leaves vout on the divider and reads a
* high PSRR for a dead buffer, so no figure is printed unless the buffer works.
if abs(vout_v - 1.2) < 0.018
  ac dec 20 100 100meg
  meas ac gain_10k find vdb(vout) at=10k
  meas ac gain_1meg find vdb(vout) at=1meg
  let psrr_10k_db = -gain_10k
  let psrr_1meg_db = -gain_1meg
  echo "psrr_10k_db = $&psrr_10k_db"
  echo "psrr_1meg_db = $&psrr_1meg_db"
else
  echo "operating point is not the working one: no PSRR figure"
end
.endc
.end
