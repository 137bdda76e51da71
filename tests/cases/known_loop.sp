* written for the stb probe's test: a loop of known gain opened by the stb bench's own probe
* lines, which the test appends with its analysis lines

* amplifier of gain -1000 with one pole at 1 kHz, driving the tap through 20 kohm
gamp pole 0 inn 0 1m
rpole pole 0 1meg
cpole pole 0 159.155p
eout drive 0 pole 0 1
rout drive tap 20k

* inverting-input side
cin inn 0 1p
