* From e8b376f:blocks/pulsegen/pulsegen_core.sch by wellsizer::xschem::netlist (xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc, top_is_subckt 1), without its sch_path line
.subckt pulsegen_core VREG VSS TAIL BIASP BIASN OUTP OUTN
*.PININFO VREG:B VSS:B TAIL:B BIASP:I BIASN:I OUTP:O OUTN:O
XL1 CP VREG CN VSS inductor3 w=6e-06 s=2.1e-06 d=8e-05 nr_r=2 m=1
XQ1 CP BP TAIL VSS npn13G2 Nx=7
XQ2 CN BN TAIL VSS npn13G2 Nx=7
XC1 CP CN cap_cmim w=1.6310e-05 l=1.6310e-05 m=1
XC2 CN CP cap_cmim w=1.6310e-05 l=1.6310e-05 m=1
XC3 CP BN cap_cmim w=1.2450e-05 l=1.2450e-05 m=1
XC4 CN BP cap_cmim w=1.2450e-05 l=1.2450e-05 m=1
XC5 CP OUTP cap_cmim w=2.0680e-05 l=2.0680e-05 m=1
XC6 CN OUTN cap_cmim w=2.0680e-05 l=2.0680e-05 m=1
XC7 OUTP VSS cap_cmim w=1.8750e-05 l=1.8750e-05 m=1
XC8 OUTN VSS cap_cmim w=1.8750e-05 l=1.8750e-05 m=1
XR1 CP CN VSS rppd w=8.0000e-06 l=3.8600e-06 m=1 b=0
XR2 BP BIASP VSS rppd w=1.0000e-06 l=3.6200e-06 m=1 b=0
XR3 BN BIASN VSS rppd w=1.0000e-06 l=3.6200e-06 m=1 b=0
.ends
