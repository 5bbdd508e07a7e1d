v {xschem version=3.4.5 file_version=1.2 generated_by="wellsizer views pulsegen; do not edit"}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 80 80 80 {}
L 4 -80 -10 -80 80 {}
L 4 80 -10 80 80 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VREG dir=inout sim_pinnumber=1}
L 4 -80 10 -100 10 {}
T {VREG} -75 6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout sim_pinnumber=2}
L 4 -80 30 -100 30 {}
T {VSS} -75 26 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=CLK dir=in sim_pinnumber=3}
L 4 -80 50 -100 50 {}
T {CLK} -75 46 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=TAIL dir=out sim_pinnumber=4}
L 4 80 10 100 10 {}
T {TAIL} 75 6 0 1 0.2 0.2 {}
T {@symname} -75 85 0 0 0.25 0.25 {}
T {@name} -75 -30 0 0 0.25 0.25 {}
