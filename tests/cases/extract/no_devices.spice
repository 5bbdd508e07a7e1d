* schematic with no devices that the extraction can name
.subckt pulsegen_core VREG VSS TAIL BIASP BIASN OUTP OUTN
R1 VREG VSS 1k
.ends
