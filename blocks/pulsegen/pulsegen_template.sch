v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Top cell of the pulse generator. The spike path turns each rising CLK edge into a current spike
that it sinks from TAIL, the emitters of the core's pair, and the core rings on it. BIASP and BIASN set
the pair's bases and are ports until phase control is built.} -700 -260 0 0 0.3 0.3 {}
N -200 50 100 50 {lab=TAIL}
N -460 50 -400 50 {lab=VREG}
N -460 70 -400 70 {lab=VSS}
N -700 90 -400 90 {lab=CLK}
N 40 10 100 10 {lab=VREG}
N 40 30 100 30 {lab=VSS}
N 100 70 20 70 {lab=BIASP}
N 20 70 20 260 {lab=BIASP}
N 20 260 -700 260 {lab=BIASP}
N 100 90 40 90 {lab=BIASN}
N 40 90 40 280 {lab=BIASN}
N 40 280 -700 280 {lab=BIASN}
N 300 10 700 10 {lab=OUTP}
N 300 30 640 30 {lab=OUTN}
N 640 30 640 60 {lab=OUTN}
N 640 60 700 60 {lab=OUTN}
C {pulsegen_spike.sym} -300 40 0 0 {name=XSPIKE}
C {pulsegen_core.sym} 200 0 0 0 {name=XCORE}
C {iopin.sym} -700 -80 0 0 {name=p1 lab=VREG}
C {iopin.sym} -700 -40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 90 0 0 {name=p3 lab=CLK}
C {ipin.sym} -700 260 0 0 {name=p4 lab=BIASP}
C {ipin.sym} -700 280 0 0 {name=p5 lab=BIASN}
C {opin.sym} 700 10 0 0 {name=p6 lab=OUTP}
C {opin.sym} 700 60 0 0 {name=p7 lab=OUTN}
C {lab_wire.sym} -50 50 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -460 50 0 0 {name=l2 lab=VREG}
C {lab_pin.sym} -460 70 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 40 10 0 0 {name=l4 lab=VREG}
C {lab_pin.sym} 40 30 0 0 {name=l5 lab=VSS}
C {devices/title.sym} -640 420 0 0 {name=l6 author=""}
