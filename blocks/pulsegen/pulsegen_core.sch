v {xschem version=3.4.5 file_version=1.2 generated_by="wellsizer views pulsegen; do not edit"}
G {}
K {}
V {}
S {}
E {}
T {Oscillator core of the pulse generator. The tank MIMs C1 and C2 are connected in opposite senses,
so their bottom plates load CP and CN alike. Sizes are filled in from pulsegen_core.sizes by wellsizer.} -540 -800 0 0 0.3 0.3 {}
N 0 -700 0 -660 {lab=VREG}
N -360 -620 -30 -620 {lab=CP}
N 30 -620 360 -620 {lab=CN}
N 30 -590 70 -590 {lab=VSS}
N -360 -620 -360 -500 {lab=CP}
N -360 -500 -360 -390 {lab=CP}
N -360 -390 -360 -280 {lab=CP}
N -360 -280 -360 -90 {lab=CP}
N 360 -620 360 -440 {lab=CN}
N 360 -440 360 -390 {lab=CN}
N 360 -390 360 -280 {lab=CN}
N 360 -280 360 -90 {lab=CN}
N -360 -500 200 -500 {lab=CP}
N -200 -440 360 -440 {lab=CN}
N -460 -390 -360 -390 {lab=CP}
N -460 -330 -460 -310 {lab=OUTP}
N -460 -310 -460 -290 {lab=OUTP}
N -540 -310 -460 -310 {lab=OUTP}
N -460 -230 -460 -190 {lab=VSS}
N -540 -190 -460 -190 {lab=VSS}
N 360 -390 460 -390 {lab=CN}
N 460 -330 460 -310 {lab=OUTN}
N 460 -310 460 -290 {lab=OUTN}
N 460 -310 540 -310 {lab=OUTN}
N 460 -230 460 -190 {lab=VSS}
N 460 -190 540 -190 {lab=VSS}
N -360 -280 -160 -280 {lab=CP}
N 160 -280 360 -280 {lab=CN}
N -160 -220 160 -140 {lab=BN}
N -160 -140 160 -220 {lab=BP}
N 160 -140 160 -60 {lab=BN}
N -160 -140 -160 -60 {lab=BP}
N -320 -60 -160 -60 {lab=BP}
N 160 -60 320 -60 {lab=BN}
N -440 -60 -360 -60 {lab=VSS}
N 360 -60 440 -60 {lab=VSS}
N -160 -60 -160 -30 {lab=BP}
N 160 -60 160 -30 {lab=BN}
N -160 30 -160 80 {lab=BIASP}
N -240 80 -160 80 {lab=BIASP}
N 160 30 160 80 {lab=BIASN}
N 160 80 240 80 {lab=BIASN}
N -360 -30 -360 160 {lab=TAIL}
N -360 160 0 160 {lab=TAIL}
N 0 160 360 160 {lab=TAIL}
N 360 -30 360 160 {lab=TAIL}
N 0 160 0 220 {lab=TAIL}
C {iopin.sym} 0 -700 0 0 {name=p1 lab=VREG}
C {iopin.sym} -540 -190 0 1 {name=p2 lab=VSS}
C {iopin.sym} 0 220 0 0 {name=p3 lab=TAIL}
C {ipin.sym} -240 80 0 0 {name=p4 lab=BIASP}
C {ipin.sym} 240 80 0 1 {name=p5 lab=BIASN}
C {opin.sym} -540 -310 0 1 {name=p6 lab=OUTP}
C {opin.sym} 540 -310 0 0 {name=p7 lab=OUTN}
C {sg13g2_pr/inductor3.sym} 0 -620 3 1 {name=L1
model=inductor3
spiceprefix=X
w=1e-05
s=2.1e-06
d=0.00016
nr_r=2
m=1
}
C {sg13g2_pr/cap_cmim.sym} -200 -470 0 0 {name=C1
model=cap_cmim
spiceprefix=X
w=1.004e-05
l=1.004e-05
m=1
}
C {sg13g2_pr/cap_cmim.sym} 0 -470 2 1 {name=C2
model=cap_cmim
spiceprefix=X
w=1.004e-05
l=1.004e-05
m=1
}
C {sg13g2_pr/rppd.sym} 200 -470 0 0 {name=R1
model=rppd
spiceprefix=X
body=VSS
b=0
m=1
value=166.7981412
w=8e-06
l=4.87e-06
}
C {sg13g2_pr/cap_cmim.sym} -160 -250 0 0 {name=C3
model=cap_cmim
spiceprefix=X
w=1.32e-05
l=1.32e-05
m=1
}
C {sg13g2_pr/cap_cmim.sym} 160 -250 0 1 {name=C4
model=cap_cmim
spiceprefix=X
w=1.32e-05
l=1.32e-05
m=1
}
C {sg13g2_pr/cap_cmim.sym} -460 -360 0 1 {name=C5
model=cap_cmim
spiceprefix=X
w=1.642e-05
l=1.642e-05
m=1
}
C {sg13g2_pr/cap_cmim.sym} 460 -360 0 0 {name=C6
model=cap_cmim
spiceprefix=X
w=1.642e-05
l=1.642e-05
m=1
}
C {sg13g2_pr/cap_cmim.sym} -460 -260 0 1 {name=C7
model=cap_cmim
spiceprefix=X
w=1.875e-05
l=1.875e-05
m=1
}
C {sg13g2_pr/cap_cmim.sym} 460 -260 0 0 {name=C8
model=cap_cmim
spiceprefix=X
w=1.875e-05
l=1.875e-05
m=1
}
C {sg13g2_pr/npn13G2.sym} -340 -60 0 1 {name=Q1
model=npn13G2
spiceprefix=X
Nx=8
}
C {sg13g2_pr/npn13G2.sym} 340 -60 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=8
}
C {sg13g2_pr/rppd.sym} -160 0 0 0 {name=R2
model=rppd
spiceprefix=X
body=VSS
b=0
m=1
value=1000.12887
w=1e-06
l=3.62e-06
}
C {sg13g2_pr/rppd.sym} 160 0 0 1 {name=R3
model=rppd
spiceprefix=X
body=VSS
b=0
m=1
value=1000.12887
w=1e-06
l=3.62e-06
}
C {lab_pin.sym} -360 -620 0 0 {name=l1 lab=CP}
C {lab_pin.sym} 360 -620 0 1 {name=l2 lab=CN}
C {lab_pin.sym} -160 -60 0 0 {name=l3 lab=BP}
C {lab_pin.sym} 160 -60 0 1 {name=l4 lab=BN}
C {lab_pin.sym} 70 -590 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -440 -60 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 440 -60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 -190 0 1 {name=l8 lab=VSS}
C {devices/title.sym} -440 340 0 0 {name=l9 author=""}
