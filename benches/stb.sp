altrefbuffer loop stability, Tian probe between the divider tap and the inverting input

* leaf blocks for a configuration that lists only one of them; a listed cell replaces its copy
.include $ROOT/circuits/altref_pd.spice
.include $ROOT/circuits/altref_bias.spice
.include $ROOT/circuits/altref_amp.spice
.include $ROOT/circuits/altref_div.spice
.include $ROOT/build/altref_top.spice

vdda vdda 0 dc {vdd}
vsense vdda vdda_core dc 0

vref ref_source 0 dc 0.6 ac 0
rref ref_source vref 10k

ven en_source 0 dc {vdig}
rstart en_source en_start 50
rbias en_source en_bias 50
ramp en_source en_amp 50

* the analog top, with the probe opening the loop between its tap and inverting input
* sel = 1 selects 0.9 V
.param sel = 0
vsel sel_source 0 dc {vdig * sel}
rsel sel_source sel 50
vlevel level 0 dc {1.2 - 0.3 * sel}

xtop vdda 0 vref vout en_start en_bias en_amp sel vdda_core tap inn pgate ngate altref_top
cload vout 0 2p

* Tian probe
vprobe tap inn dc 0 ac 0
iprobe 0 tap dc 0 ac 0

* Extraction renumbers the pair's devices, so a copy of one pair unit is held at the
* pair's own terminal voltages to read its gm/Id on either netlist.
vpair_gate pair_gate 0 dc 0
vpair_source pair_source 0 dc 0
vpair_drain pair_drain 0 dc 0
xpair pair_drain pair_gate pair_source vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* one tap switch, held the same way at the inverting input's voltage with its gate on vdda,
* as the level select drives it
vswitch_source switch_source 0 dc 0.6
vswitch_drain switch_drain switch_source dc 1m
xswitch switch_drain vdda switch_source 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.control
save i(vswitch_drain) v(level) v(vout) v(vref) v(tap) v(inn) v(vdda) v(xtop.xamp.tsrc) v(xtop.xamp.tail) v(xtop.xamp.n1) v(xtop.xamp.nd) i(vprobe) i(vsense) @m.xpair.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xpair.msky130_fd_pr__pfet_01v8_lvt[id]
op
let core_ua = i(vsense)*1e6
let vout_v = v(vout)
echo "op_core_ua = $&core_ua"
echo "op_vout_v = $&vout_v"

* pair inversion and tail headroom
let tail_vsd_v = v(vdda) - v(xtop.xamp.tsrc)
let pair_gate_v = v(vref)
let pair_source_v = v(xtop.xamp.tail)
let pair_drain_v = v(xtop.xamp.n1)
let inn_v = v(inn)
set inn_v = $&inn_v
set pair_gate = $&pair_gate_v
set pair_source = $&pair_source_v
set pair_drain = $&pair_drain_v
echo "tail_vsd_v = $&tail_vsd_v"
let pair_vsd_v = v(xtop.xamp.tail) - v(xtop.xamp.n1)
let diode_side_vsd = v(xtop.xamp.tail) - v(xtop.xamp.nd)
if diode_side_vsd < pair_vsd_v
  let pair_vsd_v = diode_side_vsd
end
echo "pair_vsd_v = $&pair_vsd_v"

* A dead buffer still gives a loop on the divider, so nothing is measured unless it works.
if abs(vout_v - v(level)) < 0.015 * v(level)

  * voltage injection
  alter @vprobe[acmag] = 1
  ac dec 40 1k 1g
  let tv = -v(tap)/v(inn)
  let tv_keep = tv

  * current injection into the tap
  * i(vprobe) flows on into the inverting input and the rest of the unit current into the divider
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1k 1g
  let ti = (1 - i(vprobe))/i(vprobe)

  * double injection
  let loop = ({ac1.tv_keep}*ti - 1)/({ac1.tv_keep} + ti + 2)
  let loop_db = vdb(loop)
  let loop_deg = cph(loop)*180/pi
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_at_ugf find loop_deg when loop_db=0 fall=1
  let pm_deg = 180 + phase_at_ugf
  let ugf_mhz = ugf*1e-6
  let dc_gain_db = loop_db[0]
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
  echo "loop_gain_db = $&dc_gain_db"

  * loop gain table, for the gain margin and the datasheet
  set wr_singlescale
  set wr_vecnames
  wrdata loop.dat loop_db loop_deg

  * closed loop from the amplifier's own input, for the dominant-pair fit
  alter @iprobe[acmag] = 0
  alter @vref[acmag] = 1
  ac dec 40 1k 1g
  let re = real(v(vout)/v(vref))
  let im = imag(v(vout)/v(vref))
  wrdata stb.dat re im

  * first stage alone, at 1 Hz where Cc does not load it
  alter @vref[acmag] = 0
  alter @vprobe[acmag] = 1
  ac lin 1 1 1
  let first_stage_gain_db = db(v(xtop.xamp.n1)/v(inn))
  echo "first_stage_gain_db = $&first_stage_gain_db"
else
  echo "operating point is not the working one: no loop figure"
end

* pair unit copy at the pair's operating point
alter vpair_gate dc = $pair_gate
alter vpair_source dc = $pair_source
alter vpair_drain dc = $pair_drain
alter vswitch_source dc = $inn_v
op
let tap_switch_kohm = 1e-3/abs(i(vswitch_drain))/1e3
echo "tap_switch_kohm = $&tap_switch_kohm"
let pair_gm_over_id = @m.xpair.msky130_fd_pr__pfet_01v8_lvt[gm]/@m.xpair.msky130_fd_pr__pfet_01v8_lvt[id]
let pair_id_ua = abs(@m.xpair.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
echo "pair_gm_over_id = $&pair_gm_over_id"
echo "pair_id_ua = $&pair_id_ua"

* the same copy with its gate swept up from the operating point until it is off, at the same
* source and drain voltages, for gm/Id against drain current
let gate_stop = $pair_source + 0.6
set gate_stop = $&gate_stop
dc vpair_gate $pair_gate $gate_stop 5m
let pair_id = abs(@m.xpair.msky130_fd_pr__pfet_01v8_lvt[id])
let pair_gm = @m.xpair.msky130_fd_pr__pfet_01v8_lvt[gm]
wrdata gmid.dat pair_id pair_gm
.endc
.end
