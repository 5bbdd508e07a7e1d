v {xschem version=3.4.5 file_version=1.2 generated_by="wellsizer views pulsegen; do not edit"}
G {}
K {}
V {}
S {}
E {}
T {Pulse testbench of the oscillator core. BTAIL is an ideal stand-in for the spike path: a rest current
plus I0 / (1 + t / t0) from each rising edge of the clock, cut at a fixed delay after that edge with a
linear fall, and with t0 following absolute temperature so that I0 t0 / VT holds. BIASP and BIASN sit half the
phase offset above and below VREG, and the offset follows absolute temperature too. The third pulse is
written to pulse.txt at 1 ps, with the current drawn from VREG, for `wellsizer measure pulse`.} -880 -620 0 0 0.3 0.3 {}
N -100 10 -880 10 {lab=VREG}
N -880 10 -880 170 {lab=VREG}
N -880 230 -880 250 {lab=GND}
N -100 30 -760 30 {lab=GND}
N -760 30 -760 250 {lab=GND}
N -100 50 -640 50 {lab=TAIL}
N -640 50 -640 170 {lab=TAIL}
N -640 230 -640 250 {lab=GND}
N -100 70 -440 70 {lab=BIASP}
N -440 70 -440 170 {lab=BIASP}
N -440 230 -440 250 {lab=GND}
N -100 90 -240 90 {lab=BIASN}
N -240 90 -240 170 {lab=BIASN}
N -240 230 -240 250 {lab=GND}
N 100 10 360 10 {lab=OUTP}
N 360 10 360 170 {lab=OUTP}
N 360 230 360 250 {lab=GND}
N 100 30 220 30 {lab=OUTN}
N 220 30 220 170 {lab=OUTN}
N 220 230 220 250 {lab=GND}
C {pulsegen_core.sym} 0 0 0 0 {name=XDUT}
C {devices/vsource.sym} -880 200 0 0 {name=VSUP value="dc \{vreg\}" savecurrent=false}
C {devices/bsource.sym} -640 200 0 0 {name=BTAIL VAR=I FUNC="'spike(time, temper)'" m=1}
C {devices/bsource.sym} -440 200 0 0 {name=BBP VAR=V FUNC="'vreg + offset / 2 * ptat(temper)'" m=1}
C {devices/bsource.sym} -240 200 0 0 {name=BBN VAR=V FUNC="'vreg - offset / 2 * ptat(temper)'" m=1}
C {devices/res.sym} 360 200 0 0 {name=RLP value=50 footprint=1206 device=resistor m=1}
C {devices/res.sym} 220 200 0 0 {name=RLN value=50 footprint=1206 device=resistor m=1}
C {devices/gnd.sym} -880 250 0 0 {name=l1 lab=GND}
C {devices/gnd.sym} -760 250 0 0 {name=l2 lab=GND}
C {devices/gnd.sym} -640 250 0 0 {name=l3 lab=GND}
C {devices/gnd.sym} -440 250 0 0 {name=l4 lab=GND}
C {devices/gnd.sym} -240 250 0 0 {name=l5 lab=GND}
C {devices/gnd.sym} 360 250 0 0 {name=l6 lab=GND}
C {devices/gnd.sym} 220 250 0 0 {name=l7 lab=GND}
C {devices/lab_pin.sym} -880 10 0 0 {name=l8 lab=VREG}
C {devices/lab_pin.sym} -640 50 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} -440 70 0 0 {name=l10 lab=BIASP}
C {devices/lab_pin.sym} -240 90 0 0 {name=l11 lab=BIASN}
C {devices/lab_pin.sym} 360 10 0 1 {name=l12 lab=OUTP}
C {devices/lab_pin.sym} 220 30 0 1 {name=l13 lab=OUTN}
C {devices/code_shown.sym} -880 -440 0 0 {name=MODEL only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include pulsegen_core_inductor3.lib
"}
C {devices/code_shown.sym} -80 -500 0 0 {name=NGSPICE only_toplevel=true
value="
.param vreg=1.5 offset=0.1 tref=27
.param i0=0.014 t0=9.5e-11 rest=0.0002
.param period=5e-09 cut=1e-09 fall=5e-11
.param i0_scale=1 ctail_scale=1 t0_scale=1
.func ptat(celsius) \{(celsius + 273.15) / (tref + 273.15)\}
.func phase(t) \{t - period * floor(t / period)\}
.func tau(celsius) \{t0 * t0_scale * ctail_scale / i0_scale * ptat(celsius)\}
.func spike(t, celsius) \{rest + (phase(t) < cut ? i0 * i0_scale / (1 + phase(t) / tau(celsius))
+ : phase(t) < cut + fall ? i0 * i0_scale / (1 + cut / tau(celsius)) * (1 - (phase(t) - cut) / fall) : 0)\}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1p 1.49e-08 9.9e-09 1p
let vd = v(outp) - v(outn)
let ivreg = -i(vsup)
linearize vd ivreg
let samples = length(vd)
wrdata pulse.txt vd ivreg
echo \\"samples $&samples\\" >> pulse.txt
.endc
"}
C {devices/title.sym} -640 360 0 0 {name=l14 author=""}
