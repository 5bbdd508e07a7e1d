v {xschem version=3.4.5 file_version=1.2 generated_by="wellsizer views pulsegen; do not edit"}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p_VREG lab=VREG}
C {iopin.sym} -200 -180 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -200 -160 0 0 {name=p_TAIL lab=TAIL}
C {ipin.sym} -200 -140 0 0 {name=p_BIASP lab=BIASP}
C {ipin.sym} -200 -120 0 0 {name=p_BIASN lab=BIASN}
C {opin.sym} -200 -100 0 0 {name=p_OUTP lab=OUTP}
C {opin.sym} -200 -80 0 0 {name=p_OUTN lab=OUTN}
C {sg13g2_pr/inductor3.sym} 0 0 0 0 {name=L1 model=inductor3 spiceprefix=X w=6e-06 s=2.1e-06 d=8e-05 nr_r=2 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=CP}
C {lab_pin.sym} -40 0 0 0 {name=l2 lab=VREG}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=CN}
C {lab_pin.sym} 30 30 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=7}
C {lab_pin.sym} 180 -30 0 0 {name=l5 lab=CP}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=BP}
C {lab_pin.sym} 180 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=7}
C {lab_pin.sym} 340 -30 0 0 {name=l9 lab=CN}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=BN}
C {lab_pin.sym} 340 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C1 model=cap_cmim spiceprefix=X w=1.6310e-05 l=1.6310e-05 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l13 lab=CP}
C {lab_pin.sym} 480 30 0 0 {name=l14 lab=CN}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C2 model=cap_cmim spiceprefix=X w=1.6310e-05 l=1.6310e-05 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l15 lab=CN}
C {lab_pin.sym} 640 30 0 0 {name=l16 lab=CP}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C3 model=cap_cmim spiceprefix=X w=1.2450e-05 l=1.2450e-05 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=CP}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C4 model=cap_cmim spiceprefix=X w=1.2450e-05 l=1.2450e-05 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l19 lab=CN}
C {lab_pin.sym} 960 30 0 0 {name=l20 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=C5 model=cap_cmim spiceprefix=X w=2.0680e-05 l=2.0680e-05 m=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l21 lab=CP}
C {lab_pin.sym} 1120 30 0 0 {name=l22 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=C6 model=cap_cmim spiceprefix=X w=2.0680e-05 l=2.0680e-05 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l23 lab=CN}
C {lab_pin.sym} 1280 30 0 0 {name=l24 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C7 model=cap_cmim spiceprefix=X w=1.8750e-05 l=1.8750e-05 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l25 lab=OUTP}
C {lab_pin.sym} 1440 30 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C8 model=cap_cmim spiceprefix=X w=1.8750e-05 l=1.8750e-05 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l27 lab=OUTN}
C {lab_pin.sym} 1600 30 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/rppd.sym} 1760 0 0 0 {name=R1 model=rppd spiceprefix=X body=VSS b=0 m=1 w=8.0000e-06 l=3.8600e-06}
C {lab_pin.sym} 1760 -30 0 0 {name=l29 lab=CP}
C {lab_pin.sym} 1760 30 0 0 {name=l30 lab=CN}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=R2 model=rppd spiceprefix=X body=VSS b=0 m=1 w=1.0000e-06 l=3.6200e-06}
C {lab_pin.sym} 1920 -30 0 0 {name=l31 lab=BP}
C {lab_pin.sym} 1920 30 0 0 {name=l32 lab=BIASP}
C {sg13g2_pr/rppd.sym} 2080 0 0 0 {name=R3 model=rppd spiceprefix=X body=VSS b=0 m=1 w=1.0000e-06 l=3.6200e-06}
C {lab_pin.sym} 2080 -30 0 0 {name=l33 lab=BN}
C {lab_pin.sym} 2080 30 0 0 {name=l34 lab=BIASN}
