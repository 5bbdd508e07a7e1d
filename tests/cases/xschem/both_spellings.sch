v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim spiceprefix=X w=@\{tank_cap_w\} l=@{tank_cap_l} m=1}
