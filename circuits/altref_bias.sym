v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=xbias"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 0 -80 0 {}
L 7 -100 20 -80 20 {}
L 7 80 -40 100 -40 {}
L 7 80 -20 100 -20 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdda dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=start dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=start_b dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=pgate dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=ngate dir=inout}
T {vdda} -75 -46 0 0 0.2 0.2 {}
T {vss} -75 -26 0 0 0.2 0.2 {}
T {start} -75 -6 0 0 0.2 0.2 {}
T {start_b} -75 14 0 0 0.2 0.2 {}
T {pgate} 75 -46 0 1 0.2 0.2 {}
T {ngate} 75 -26 0 1 0.2 0.2 {}
T {@symname} 0 30 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -85 0 0 0.3 0.3 {hcenter=true}
