v {xschem version=3.4.5 file_version=1.2 generated_by="wellsizer views pulsegen; do not edit"}
G {}
K {}
V {}
S {}
E {}
T {Spike testbench of the spike path. CLK is a sine from 0 to VREG when duty is 0 and a square clock of
that duty otherwise, both rising through VREG / 2 a quarter period after each period starts. BTAIL holds
TAIL at the pair's emitter voltage at the spike's peak, VREG less the base drop and VBE, which falls with
temperature. VREG sits at the low end of the LDO's band for the low input supply and at the high end for
the high one. The third period is written to spike.txt at 1 ps for `wellsizer measure spike`.} -880 -720 0 0 0.3 0.3 {}
N -100 10 -880 10 {lab=VREG}
N -880 10 -880 170 {lab=VREG}
N -880 230 -880 250 {lab=GND}
N -100 30 -760 30 {lab=GND}
N -760 30 -760 250 {lab=GND}
N -100 50 -640 50 {lab=CLK}
N -640 50 -640 170 {lab=CLK}
N -640 230 -640 250 {lab=GND}
N 100 10 240 10 {lab=TAIL}
N 240 10 240 110 {lab=TAIL}
N 240 170 240 250 {lab=#net1}
N 240 310 240 330 {lab=GND}
N -240 170 -240 250 {lab=CELSIUS}
N -240 310 -240 330 {lab=GND}
C {pulsegen_spike.sym} 0 0 0 0 {name=XDUT}
C {devices/vsource.sym} -880 200 0 0 {name=VSUP value="dc \{vreg\}" savecurrent=false}
C {devices/bsource.sym} -640 200 0 0 {name=BCLK VAR=V FUNC="'squared * square(time) + (1 - squared) * sine(time)'" m=1}
C {devices/ammeter.sym} 240 140 2 0 {name=VTAIL savecurrent=false}
C {devices/bsource.sym} 240 280 0 0 {name=BTAIL VAR=V FUNC="'vreg - drop + drop_slope * (temper - tref)'" m=1}
C {devices/bsource.sym} -240 280 0 0 {name=BTEMP VAR=V FUNC="'temper'" m=1}
C {devices/gnd.sym} -880 250 0 0 {name=l1 lab=GND}
C {devices/gnd.sym} -760 250 0 0 {name=l2 lab=GND}
C {devices/gnd.sym} -640 250 0 0 {name=l3 lab=GND}
C {devices/gnd.sym} 240 330 0 0 {name=l4 lab=GND}
C {devices/gnd.sym} -240 330 0 0 {name=l5 lab=GND}
C {devices/lab_pin.sym} -880 10 0 0 {name=l6 lab=VREG}
C {devices/lab_pin.sym} -640 50 0 0 {name=l7 lab=CLK}
C {devices/lab_pin.sym} 240 10 0 1 {name=l8 lab=TAIL}
C {devices/lab_pin.sym} -240 170 0 0 {name=l9 lab=CELSIUS}
C {devices/code_shown.sym} -880 -540 0 0 {name=MODEL only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
"}
C {devices/code_shown.sym} -80 -600 0 0 {name=NGSPICE only_toplevel=true
value="
.param vdd=3.3 duty=0
.param squared=\{duty > 0 ? 1 : 0\}
.param vreg=\{vdd < 3.0 ? 1.455 : (vdd > 3.45 ? 1.545 : 1.5)\}
.param period=5e-09 edge=5e-11 tref=27
.param drop=0.9873726 drop_slope=0.0003588808
.func phase(t) \{t - period * floor(t / period)\}
.func ramp(x) \{min(1, max(0, x))\}
.func rising(t) \{phase(t - period / 4 + edge / 2)\}
.func square(t) \{vreg * (ramp(rising(t) / edge) - ramp((rising(t) - duty * period) / edge))\}
.func sine(t) \{vreg / 2 * (1 + sin(2 * pi * (t - period / 4) / period))\}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1p 1.605e-08 1.105e-08 10p
let celsius = v(celsius)[0]
echo \\"temperature $&celsius\\" > temperature.txt
meas tran rail_v find v(xdut.rail) at=1.115e-08
meas tran supply_mean avg i(vsup) from=1.105e-08 to=1.605e-08
let supply_ua = -supply_mean * 1e6
let gate_high = 0
foreach node vreg clk xdut.pg xdut.su xdut.kick xdut.vp xdut.nbias xdut.fb xdut.ra xdut.rg xdut.r xdut.b xdut.sa xdut.sg xdut.rail xdut.s1 xdut.s2 xdut.s3
let top = vecmax(v($node))
if top > gate_high
let gate_high = top
end
end
print supply_ua gate_high
let itail = i(vtail)
linearize itail
let samples = length(itail)
wrdata spike.txt itail
echo \\"samples $&samples\\" >> spike.txt
.endc
"}
C {devices/title.sym} -640 420 0 0 {name=l10 author=""}
