v {xschem version=3.4.5 file_version=1.2 generated_by="wellsizer views pulsegen; do not edit"}
G {}
K {}
V {}
S {}
E {}
T {Spike path of the pulse generator, biased by a delta-VBE cell with regulators for the PTAT rail RAIL and the reset level B.
A Schmitt trigger on VREG squares CLK, the driver on RAIL kicks the base node N of the npn13G2 mirror through C1,
and the transmission gate holds N at B while CLK is low.
QD and QT are arrays of Nx=1 units, and sizes are filled in from pulsegen_spike.sizes by wellsizer.} -120 -1000 0 0 0.3 0.3 {}
N 80 -730 80 -800 {lab=VREG}
N 80 -700 100 -700 {lab=VREG}
N 100 -700 100 -730 {lab=VREG}
N 100 -730 80 -730 {lab=VREG}
N 40 -700 20 -700 {lab=PG}
N 80 -670 80 -640 {lab=SU}
N 80 -640 120 -640 {lab=SU}
N 120 -640 200 -640 {lab=SU}
N 200 -640 280 -640 {lab=SU}
N 280 -640 280 -570 {lab=SU}
N 120 -640 120 -480 {lab=SU}
N 120 -480 60 -480 {lab=SU}
N 60 -480 60 -400 {lab=SU}
N 60 -400 80 -400 {lab=SU}
N 60 -400 60 -320 {lab=SU}
N 60 -320 80 -320 {lab=SU}
N 120 -400 140 -400 {lab=VREG}
N 140 -400 140 -430 {lab=VREG}
N 140 -430 120 -430 {lab=VREG}
N 120 -430 120 -450 {lab=VREG}
N 120 -320 140 -320 {lab=VSS}
N 140 -320 140 -290 {lab=VSS}
N 140 -290 120 -290 {lab=VSS}
N 120 -290 120 0 {lab=VSS}
N 120 -370 120 -360 {lab=KICK}
N 120 -360 120 -350 {lab=KICK}
N 120 -360 160 -360 {lab=KICK}
N 160 -360 160 -380 {lab=KICK}
N 160 -380 200 -380 {lab=KICK}
N 240 -410 240 -440 {lab=PG}
N 240 -350 240 0 {lab=VSS}
N 240 -380 260 -380 {lab=VSS}
N 260 -380 260 -350 {lab=VSS}
N 260 -350 240 -350 {lab=VSS}
N 280 -510 280 0 {lab=VSS}
N 280 -540 260 -540 {lab=VSS}
N 260 -540 260 -510 {lab=VSS}
N 260 -510 280 -510 {lab=VSS}
N 320 -540 340 -540 {lab=VREG}
N 420 -730 420 -800 {lab=VREG}
N 420 -700 400 -700 {lab=VREG}
N 400 -700 400 -730 {lab=VREG}
N 400 -730 420 -730 {lab=VREG}
N 420 -670 420 -620 {lab=NB}
N 420 -620 420 -590 {lab=NB}
N 420 -560 380 -560 {lab=VSS}
N 380 -560 380 -500 {lab=VSS}
N 380 -500 420 -500 {lab=VSS}
N 420 -530 420 -500 {lab=VSS}
N 420 -500 420 0 {lab=VSS}
N 420 -620 480 -620 {lab=NB}
N 480 -620 480 -560 {lab=NB}
N 460 -560 480 -560 {lab=NB}
N 480 -560 520 -560 {lab=NB}
N 520 -560 580 -560 {lab=NB}
N 620 -730 620 -800 {lab=VREG}
N 620 -700 640 -700 {lab=VREG}
N 640 -700 640 -730 {lab=VREG}
N 640 -730 620 -730 {lab=VREG}
N 460 -700 510 -700 {lab=PG}
N 510 -700 560 -700 {lab=PG}
N 560 -700 580 -700 {lab=PG}
N 620 -670 620 -640 {lab=PG}
N 620 -640 620 -590 {lab=PG}
N 620 -640 560 -640 {lab=PG}
N 560 -640 560 -700 {lab=PG}
N 620 -640 720 -640 {lab=PG}
N 720 -640 720 -700 {lab=PG}
N 720 -700 740 -700 {lab=PG}
N 620 -560 660 -560 {lab=VSS}
N 660 -560 660 0 {lab=VSS}
N 620 -530 620 -500 {lab=EA}
N 620 -500 620 -230 {lab=EA}
N 620 -170 620 0 {lab=VSS}
N 780 -730 780 -800 {lab=VREG}
N 780 -700 800 -700 {lab=VREG}
N 800 -700 800 -730 {lab=VREG}
N 800 -730 780 -730 {lab=VREG}
N 780 -670 780 -620 {lab=VP}
N 780 -620 780 -230 {lab=VP}
N 780 -620 840 -620 {lab=VP}
N 780 -170 780 0 {lab=VSS}
N 1000 -730 1000 -800 {lab=VREG}
N 1000 -700 1020 -700 {lab=VREG}
N 1020 -700 1020 -730 {lab=VREG}
N 1020 -730 1000 -730 {lab=VREG}
N 960 -700 920 -700 {lab=PG}
N 1000 -670 1000 -600 {lab=NBIAS}
N 1000 -600 1000 -560 {lab=NBIAS}
N 1000 -560 1000 -490 {lab=NBIAS}
N 1000 -600 940 -600 {lab=NBIAS}
N 940 -600 940 -460 {lab=NBIAS}
N 940 -460 960 -460 {lab=NBIAS}
N 1000 -560 1060 -560 {lab=NBIAS}
N 1000 -430 1000 0 {lab=VSS}
N 1000 -460 1020 -460 {lab=VSS}
N 1020 -460 1020 -430 {lab=VSS}
N 1020 -430 1000 -430 {lab=VSS}
N 1240 -730 1240 -800 {lab=VREG}
N 1240 -700 1220 -700 {lab=VREG}
N 1220 -700 1220 -730 {lab=VREG}
N 1220 -730 1240 -730 {lab=VREG}
N 1480 -730 1480 -800 {lab=VREG}
N 1480 -700 1500 -700 {lab=VREG}
N 1500 -700 1500 -730 {lab=VREG}
N 1500 -730 1480 -730 {lab=VREG}
N 1280 -700 1340 -700 {lab=RA}
N 1340 -700 1440 -700 {lab=RA}
N 1240 -670 1240 -640 {lab=RA}
N 1240 -640 1240 -550 {lab=RA}
N 1240 -640 1290 -640 {lab=RA}
N 1290 -640 1340 -640 {lab=RA}
N 1340 -640 1340 -700 {lab=RA}
N 1200 -520 1160 -520 {lab=FB}
N 1520 -520 1560 -520 {lab=VP}
N 1240 -520 1370 -520 {lab=VSS}
N 1370 -520 1480 -520 {lab=VSS}
N 1240 -490 1240 -460 {lab=RT}
N 1240 -460 1290 -460 {lab=RT}
N 1290 -460 1360 -460 {lab=RT}
N 1360 -460 1480 -460 {lab=RT}
N 1480 -460 1480 -490 {lab=RT}
N 1360 -460 1360 -390 {lab=RT}
N 1360 -330 1360 0 {lab=VSS}
N 1360 -360 1380 -360 {lab=VSS}
N 1380 -360 1380 -330 {lab=VSS}
N 1380 -330 1360 -330 {lab=VSS}
N 1320 -360 1280 -360 {lab=NBIAS}
N 1480 -670 1480 -640 {lab=RG}
N 1480 -640 1480 -550 {lab=RG}
N 1480 -640 1540 -640 {lab=RG}
N 1540 -640 1600 -640 {lab=RG}
N 1600 -640 1600 -700 {lab=RG}
N 1600 -700 1620 -700 {lab=RG}
N 1660 -730 1660 -800 {lab=VREG}
N 1660 -700 1680 -700 {lab=VREG}
N 1680 -700 1680 -730 {lab=VREG}
N 1680 -730 1660 -730 {lab=VREG}
N 1660 -670 1660 -600 {lab=RAIL}
N 1660 -600 1660 -400 {lab=RAIL}
N 1660 -400 1660 -330 {lab=RAIL}
N 1660 -270 1660 0 {lab=VSS}
N 1660 -300 1680 -300 {lab=VSS}
N 1680 -300 1680 -270 {lab=VSS}
N 1680 -270 1660 -270 {lab=VSS}
N 1620 -300 1580 -300 {lab=NBIAS}
N 1660 -400 1760 -400 {lab=RAIL}
N 1760 -400 1760 -300 {lab=RAIL}
N 1760 -300 1780 -300 {lab=RAIL}
N 1820 -330 1820 -350 {lab=VSS}
N 1820 -350 1840 -350 {lab=VSS}
N 1840 -350 1840 -300 {lab=VSS}
N 1840 -300 1840 -250 {lab=VSS}
N 1820 -300 1840 -300 {lab=VSS}
N 1820 -270 1820 -250 {lab=VSS}
N 1820 -250 1840 -250 {lab=VSS}
N 1840 -250 1840 0 {lab=VSS}
N 1660 -600 1940 -600 {lab=RAIL}
N 1940 -600 2000 -600 {lab=RAIL}
N 1940 -600 1940 -240 {lab=RAIL}
N 1940 -180 1940 -150 {lab=FB}
N 1940 -150 1940 -120 {lab=FB}
N 1940 -150 2000 -150 {lab=FB}
N 1940 -60 1940 0 {lab=VSS}
N 2260 -730 2260 -800 {lab=VREG}
N 2260 -700 2240 -700 {lab=VREG}
N 2240 -700 2240 -730 {lab=VREG}
N 2240 -730 2260 -730 {lab=VREG}
N 2500 -730 2500 -800 {lab=VREG}
N 2500 -700 2520 -700 {lab=VREG}
N 2520 -700 2520 -730 {lab=VREG}
N 2520 -730 2500 -730 {lab=VREG}
N 2300 -700 2360 -700 {lab=SA}
N 2360 -700 2460 -700 {lab=SA}
N 2260 -670 2260 -640 {lab=SA}
N 2260 -640 2260 -550 {lab=SA}
N 2260 -640 2310 -640 {lab=SA}
N 2310 -640 2360 -640 {lab=SA}
N 2360 -640 2360 -700 {lab=SA}
N 2220 -520 2180 -520 {lab=B}
N 2540 -520 2580 -520 {lab=R}
N 2260 -520 2390 -520 {lab=VSS}
N 2390 -520 2500 -520 {lab=VSS}
N 2260 -490 2260 -460 {lab=ST}
N 2260 -460 2310 -460 {lab=ST}
N 2310 -460 2380 -460 {lab=ST}
N 2380 -460 2500 -460 {lab=ST}
N 2500 -460 2500 -490 {lab=ST}
N 2380 -460 2380 -390 {lab=ST}
N 2380 -330 2380 0 {lab=VSS}
N 2380 -360 2400 -360 {lab=VSS}
N 2400 -360 2400 -330 {lab=VSS}
N 2400 -330 2380 -330 {lab=VSS}
N 2340 -360 2300 -360 {lab=NBIAS}
N 2500 -670 2500 -640 {lab=SG}
N 2500 -640 2500 -550 {lab=SG}
N 2500 -640 2560 -640 {lab=SG}
N 2560 -640 2620 -640 {lab=SG}
N 2620 -640 2620 -700 {lab=SG}
N 2620 -700 2640 -700 {lab=SG}
N 2680 -730 2680 -800 {lab=VREG}
N 2680 -700 2700 -700 {lab=VREG}
N 2700 -700 2700 -730 {lab=VREG}
N 2700 -730 2680 -730 {lab=VREG}
N 2680 -670 2680 -600 {lab=B}
N 2680 -600 2680 -400 {lab=B}
N 2680 -400 2680 -330 {lab=B}
N 2680 -270 2680 0 {lab=VSS}
N 2680 -300 2700 -300 {lab=VSS}
N 2700 -300 2700 -270 {lab=VSS}
N 2700 -270 2680 -270 {lab=VSS}
N 2640 -300 2600 -300 {lab=NBIAS}
N 2680 -400 2780 -400 {lab=B}
N 2780 -400 2780 -300 {lab=B}
N 2780 -300 2800 -300 {lab=B}
N 2840 -330 2840 -350 {lab=VSS}
N 2840 -350 2860 -350 {lab=VSS}
N 2860 -350 2860 -300 {lab=VSS}
N 2860 -300 2860 -250 {lab=VSS}
N 2840 -300 2860 -300 {lab=VSS}
N 2840 -270 2840 -250 {lab=VSS}
N 2840 -250 2860 -250 {lab=VSS}
N 2860 -250 2860 0 {lab=VSS}
N 2680 -600 2740 -600 {lab=B}
N 3000 -730 3000 -800 {lab=VREG}
N 3000 -700 3020 -700 {lab=VREG}
N 3020 -700 3020 -730 {lab=VREG}
N 3020 -730 3000 -730 {lab=VREG}
N 2960 -700 2920 -700 {lab=PG}
N 3000 -670 3000 -640 {lab=R}
N 3000 -640 3000 -620 {lab=R}
N 3000 -620 3000 -590 {lab=R}
N 3000 -640 3060 -640 {lab=R}
N 3000 -620 2940 -620 {lab=R}
N 2940 -620 2940 -560 {lab=R}
N 2940 -560 2960 -560 {lab=R}
N 3000 -560 3040 -560 {lab=VSS}
N 3040 -560 3040 -500 {lab=VSS}
N 3040 -500 3000 -500 {lab=VSS}
N 3000 -530 3000 -500 {lab=VSS}
N 3000 -500 3000 0 {lab=VSS}
N 3220 -500 3280 -500 {lab=CLK}
N 3280 -700 3280 -580 {lab=CLK}
N 3280 -580 3280 -500 {lab=CLK}
N 3280 -500 3280 -420 {lab=CLK}
N 3280 -420 3280 -300 {lab=CLK}
N 3280 -700 3300 -700 {lab=CLK}
N 3280 -580 3300 -580 {lab=CLK}
N 3280 -420 3300 -420 {lab=CLK}
N 3280 -300 3300 -300 {lab=CLK}
N 3340 -730 3340 -800 {lab=VREG}
N 3340 -700 3360 -700 {lab=VREG}
N 3360 -700 3360 -730 {lab=VREG}
N 3360 -730 3340 -730 {lab=VREG}
N 3340 -580 3400 -580 {lab=VREG}
N 3340 -420 3400 -420 {lab=VSS}
N 3340 -270 3340 0 {lab=VSS}
N 3340 -300 3360 -300 {lab=VSS}
N 3360 -300 3360 -270 {lab=VSS}
N 3360 -270 3340 -270 {lab=VSS}
N 3340 -670 3340 -640 {lab=SP}
N 3340 -640 3340 -610 {lab=SP}
N 3340 -550 3340 -500 {lab=S1}
N 3340 -500 3340 -450 {lab=S1}
N 3340 -390 3340 -360 {lab=SN}
N 3340 -360 3340 -330 {lab=SN}
N 3340 -640 3430 -640 {lab=SP}
N 3430 -640 3540 -640 {lab=SP}
N 3540 -640 3540 -610 {lab=SP}
N 3540 -580 3560 -580 {lab=VREG}
N 3560 -580 3560 -800 {lab=VREG}
N 3540 -550 3540 -520 {lab=VSS}
N 3340 -360 3430 -360 {lab=SN}
N 3430 -360 3540 -360 {lab=SN}
N 3540 -360 3540 -370 {lab=SN}
N 3540 -400 3560 -400 {lab=VSS}
N 3560 -400 3560 0 {lab=VSS}
N 3540 -430 3540 -470 {lab=VREG}
N 3340 -500 3390 -500 {lab=S1}
N 3390 -500 3480 -500 {lab=S1}
N 3480 -580 3480 -500 {lab=S1}
N 3480 -500 3480 -400 {lab=S1}
N 3480 -580 3500 -580 {lab=S1}
N 3480 -400 3500 -400 {lab=S1}
N 3740 -580 3760 -580 {lab=VREG}
N 3760 -580 3760 -610 {lab=VREG}
N 3760 -610 3740 -610 {lab=VREG}
N 3740 -610 3740 -800 {lab=VREG}
N 3740 -390 3740 0 {lab=VSS}
N 3740 -420 3760 -420 {lab=VSS}
N 3760 -420 3760 -390 {lab=VSS}
N 3760 -390 3740 -390 {lab=VSS}
N 3480 -500 3680 -500 {lab=S1}
N 3680 -580 3680 -500 {lab=S1}
N 3680 -500 3680 -420 {lab=S1}
N 3680 -580 3700 -580 {lab=S1}
N 3680 -420 3700 -420 {lab=S1}
N 3740 -550 3740 -500 {lab=S2}
N 3740 -500 3740 -450 {lab=S2}
N 3740 -500 3790 -500 {lab=S2}
N 3900 -580 3920 -580 {lab=VREG}
N 3920 -580 3920 -610 {lab=VREG}
N 3920 -610 3900 -610 {lab=VREG}
N 3900 -610 3900 -800 {lab=VREG}
N 3900 -390 3900 0 {lab=VSS}
N 3900 -420 3920 -420 {lab=VSS}
N 3920 -420 3920 -390 {lab=VSS}
N 3920 -390 3900 -390 {lab=VSS}
N 3790 -500 3840 -500 {lab=S2}
N 3840 -580 3840 -500 {lab=S2}
N 3840 -500 3840 -420 {lab=S2}
N 3840 -580 3860 -580 {lab=S2}
N 3840 -420 3860 -420 {lab=S2}
N 3900 -550 3900 -500 {lab=S3}
N 3900 -500 3900 -450 {lab=S3}
N 3900 -500 3950 -500 {lab=S3}
N 4060 -580 4080 -580 {lab=RAIL}
N 4080 -580 4080 -610 {lab=RAIL}
N 4080 -610 4060 -610 {lab=RAIL}
N 4060 -610 4060 -660 {lab=RAIL}
N 4060 -390 4060 0 {lab=VSS}
N 4060 -420 4080 -420 {lab=VSS}
N 4080 -420 4080 -390 {lab=VSS}
N 4080 -390 4060 -390 {lab=VSS}
N 3950 -500 4000 -500 {lab=S3}
N 4000 -580 4000 -500 {lab=S3}
N 4000 -500 4000 -420 {lab=S3}
N 4000 -580 4020 -580 {lab=S3}
N 4000 -420 4020 -420 {lab=S3}
N 4060 -550 4060 -500 {lab=D}
N 4060 -500 4060 -450 {lab=D}
N 4060 -500 4120 -500 {lab=D}
N 4120 -500 4220 -500 {lab=D}
N 4220 -500 4220 -470 {lab=D}
N 4220 -410 4220 -380 {lab=N}
N 4400 -440 4360 -440 {lab=S2}
N 4440 -440 4520 -440 {lab=VREG}
N 4780 -440 4700 -440 {lab=VSS}
N 4820 -440 4860 -440 {lab=S1}
N 4440 -470 4440 -520 {lab=B}
N 4440 -520 4570 -520 {lab=B}
N 4570 -520 4780 -520 {lab=B}
N 4780 -520 4780 -470 {lab=B}
N 4440 -410 4440 -380 {lab=N}
N 4780 -410 4780 -380 {lab=N}
N 4960 -730 4960 -800 {lab=VREG}
N 4960 -700 4980 -700 {lab=VREG}
N 4980 -700 4980 -730 {lab=VREG}
N 4980 -730 4960 -730 {lab=VREG}
N 4920 -700 4880 -700 {lab=PG}
N 4960 -670 4960 -380 {lab=N}
N 5060 -330 5060 -380 {lab=N}
N 5060 -270 5060 0 {lab=VSS}
N 5260 -330 5260 -350 {lab=N}
N 5260 -350 5260 -380 {lab=N}
N 5260 -350 5320 -350 {lab=N}
N 5320 -350 5320 -300 {lab=N}
N 5300 -300 5320 -300 {lab=N}
N 5320 -300 5400 -300 {lab=N}
N 5260 -300 5220 -300 {lab=VSS}
N 5220 -300 5220 -250 {lab=VSS}
N 5220 -250 5260 -250 {lab=VSS}
N 5260 -270 5260 -250 {lab=VSS}
N 5260 -250 5260 0 {lab=VSS}
N 5440 -300 5480 -300 {lab=VSS}
N 5480 -300 5480 -250 {lab=VSS}
N 5480 -250 5440 -250 {lab=VSS}
N 5440 -270 5440 -250 {lab=VSS}
N 5440 -250 5440 0 {lab=VSS}
N 5440 -330 5440 -400 {lab=TAIL}
N 5440 -400 5520 -400 {lab=TAIL}
N 4220 -380 4440 -380 {lab=N}
N 4440 -380 4780 -380 {lab=N}
N 4780 -380 4870 -380 {lab=N}
N 4870 -380 4960 -380 {lab=N}
N 4960 -380 5060 -380 {lab=N}
N 5060 -380 5260 -380 {lab=N}
N -120 -800 80 -800 {lab=VREG}
N 80 -800 420 -800 {lab=VREG}
N 420 -800 620 -800 {lab=VREG}
N 620 -800 780 -800 {lab=VREG}
N 780 -800 1000 -800 {lab=VREG}
N 1000 -800 1240 -800 {lab=VREG}
N 1240 -800 1480 -800 {lab=VREG}
N 1480 -800 1660 -800 {lab=VREG}
N 1660 -800 2260 -800 {lab=VREG}
N 2260 -800 2500 -800 {lab=VREG}
N 2500 -800 2680 -800 {lab=VREG}
N 2680 -800 3000 -800 {lab=VREG}
N 3000 -800 3340 -800 {lab=VREG}
N 3340 -800 3560 -800 {lab=VREG}
N 3560 -800 3740 -800 {lab=VREG}
N 3740 -800 3900 -800 {lab=VREG}
N 3900 -800 4960 -800 {lab=VREG}
N -120 0 120 0 {lab=VSS}
N 120 0 240 0 {lab=VSS}
N 240 0 280 0 {lab=VSS}
N 280 0 420 0 {lab=VSS}
N 420 0 620 0 {lab=VSS}
N 620 0 660 0 {lab=VSS}
N 660 0 780 0 {lab=VSS}
N 780 0 1000 0 {lab=VSS}
N 1000 0 1360 0 {lab=VSS}
N 1360 0 1660 0 {lab=VSS}
N 1660 0 1840 0 {lab=VSS}
N 1840 0 1940 0 {lab=VSS}
N 1940 0 2380 0 {lab=VSS}
N 2380 0 2680 0 {lab=VSS}
N 2680 0 2860 0 {lab=VSS}
N 2860 0 3000 0 {lab=VSS}
N 3000 0 3340 0 {lab=VSS}
N 3340 0 3560 0 {lab=VSS}
N 3560 0 3740 0 {lab=VSS}
N 3740 0 3900 0 {lab=VSS}
N 3900 0 4060 0 {lab=VSS}
N 4060 0 5060 0 {lab=VSS}
N 5060 0 5260 0 {lab=VSS}
N 5260 0 5440 0 {lab=VSS}
C {iopin.sym} -120 -800 0 1 {name=p1 lab=VREG}
C {iopin.sym} -120 0 0 1 {name=p2 lab=VSS}
C {ipin.sym} 3220 -500 0 0 {name=p3 lab=CLK}
C {opin.sym} 5520 -400 0 0 {name=p4 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -700 0 0 {name=M3
model=sg13_lv_pmos
spiceprefix=X
w=1.6e-05
l=4e-06
ng=1
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=M41
model=sg13_lv_pmos
spiceprefix=X
w=1e-06
l=5e-07
ng=1
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -320 0 0 {name=M42
model=sg13_lv_nmos
spiceprefix=X
w=5e-07
l=5e-07
ng=1
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -380 0 0 {name=M5
model=sg13_lv_nmos
spiceprefix=X
w=5e-07
l=1e-06
ng=1
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -540 0 1 {name=M4
model=sg13_lv_nmos
spiceprefix=X
w=5e-07
l=4e-05
ng=1
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -700 0 1 {name=M2
model=sg13_lv_pmos
spiceprefix=X
w=1.6e-05
l=4e-06
ng=1
m=1
}
C {sg13g2_pr/npn13G2.sym} 440 -560 0 1 {name=QB[7:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 0 {name=M1
model=sg13_lv_pmos
spiceprefix=X
w=1.6e-05
l=4e-06
ng=1
m=1
}
C {sg13g2_pr/npn13G2.sym} 600 -560 0 0 {name=QA[127:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 620 -200 0 1 {name=R1
model=rppd
spiceprefix=X
body=VSS
b=0
m=1
w=1e-06
l=2.206e-05
}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -700 0 0 {name=M6
model=sg13_lv_pmos
spiceprefix=X
w=1.6e-05
l=4e-06
ng=1
m=1
}
C {sg13g2_pr/rppd.sym} 780 -200 0 0 {name=R2
model=rppd
spiceprefix=X
body=VSS
b=0
m=1
w=1e-06
l=0.00022683
}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -700 0 0 {name=M7
model=sg13_lv_pmos
spiceprefix=X
w=1.6e-05
l=4e-06
ng=1
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -460 0 0 {name=M8
model=sg13_lv_nmos
spiceprefix=X
w=2e-06
l=1e-06
ng=1
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -700 0 1 {name=M14
model=sg13_lv_pmos
spiceprefix=X
w=3.2e-05
l=2e-06
ng=1
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -700 0 0 {name=M15
model=sg13_lv_pmos
spiceprefix=X
w=3.2e-05
l=2e-06
ng=1
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -520 0 0 {name=M11
model=sg13_lv_nmos
spiceprefix=X
w=2e-05
l=2e-06
ng=1
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -520 0 1 {name=M12
model=sg13_lv_nmos
spiceprefix=X
w=2e-05
l=2e-06
ng=1
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -360 0 0 {name=M13
model=sg13_lv_nmos
spiceprefix=X
w=8e-06
l=1e-06
ng=4
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -700 0 0 {name=M16
model=sg13_lv_pmos
spiceprefix=X
w=4e-05
l=1.3e-07
ng=8
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -300 0 0 {name=M17
model=sg13_lv_nmos
spiceprefix=X
w=4e-06
l=1e-06
ng=2
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=M18
model=sg13_lv_nmos
spiceprefix=X
w=1e-05
l=1e-06
ng=1
m=2347
}
C {sg13g2_pr/rppd.sym} 1940 -210 0 0 {name=R3
model=rppd
spiceprefix=X
body=VSS
b=0
m=1
w=1e-06
l=9.704e-05
}
C {sg13g2_pr/rppd.sym} 1940 -90 0 0 {name=R4
model=rppd
spiceprefix=X
body=VSS
b=0
m=1
w=1e-06
l=0.00029166
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -700 0 1 {name=M22
model=sg13_lv_pmos
spiceprefix=X
w=3.2e-05
l=2e-06
ng=1
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -700 0 0 {name=M23
model=sg13_lv_pmos
spiceprefix=X
w=3.2e-05
l=2e-06
ng=1
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -520 0 0 {name=M19
model=sg13_lv_nmos
spiceprefix=X
w=2e-05
l=2e-06
ng=1
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -520 0 1 {name=M20
model=sg13_lv_nmos
spiceprefix=X
w=2e-05
l=2e-06
ng=1
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -360 0 0 {name=M21
model=sg13_lv_nmos
spiceprefix=X
w=8e-06
l=1e-06
ng=4
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -700 0 0 {name=M24
model=sg13_lv_pmos
spiceprefix=X
w=4e-05
l=1.3e-07
ng=8
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 -300 0 0 {name=M25
model=sg13_lv_nmos
spiceprefix=X
w=4e-06
l=1e-06
ng=2
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -300 0 0 {name=M26
model=sg13_lv_nmos
spiceprefix=X
w=1e-05
l=1e-06
ng=1
m=2347
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 -700 0 0 {name=M10
model=sg13_lv_pmos
spiceprefix=X
w=3.2e-05
l=4e-06
ng=2
m=1
}
C {sg13g2_pr/npn13G2.sym} 2980 -560 0 0 {name=QR[3:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -700 0 0 {name=M28
model=sg13_lv_pmos
spiceprefix=X
w=8e-06
l=1.3e-07
ng=1
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -580 0 0 {name=M27
model=sg13_lv_pmos
spiceprefix=X
w=8e-06
l=1.3e-07
ng=1
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 -420 0 0 {name=M29
model=sg13_lv_nmos
spiceprefix=X
w=4e-06
l=1.3e-07
ng=1
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 -300 0 0 {name=M30
model=sg13_lv_nmos
spiceprefix=X
w=4e-06
l=1.3e-07
ng=1
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 -580 2 1 {name=M31
model=sg13_lv_pmos
spiceprefix=X
w=4e-06
l=1.3e-07
ng=1
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 -400 2 1 {name=M32
model=sg13_lv_nmos
spiceprefix=X
w=2e-06
l=1.3e-07
ng=1
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 -580 0 0 {name=M33
model=sg13_lv_pmos
spiceprefix=X
w=1.25e-05
l=1.3e-07
ng=3
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 -420 0 0 {name=M34
model=sg13_lv_nmos
spiceprefix=X
w=6.25e-06
l=1.3e-07
ng=2
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3880 -580 0 0 {name=M35
model=sg13_lv_pmos
spiceprefix=X
w=5e-05
l=1.3e-07
ng=10
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 -420 0 0 {name=M36
model=sg13_lv_nmos
spiceprefix=X
w=2.5e-05
l=1.3e-07
ng=5
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 -580 0 0 {name=M37
model=sg13_lv_pmos
spiceprefix=X
w=0.0002
l=1.3e-07
ng=40
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 -420 0 0 {name=M38
model=sg13_lv_nmos
spiceprefix=X
w=5e-05
l=1.3e-07
ng=10
m=1
}
C {sg13g2_pr/cap_cmim.sym} 4220 -440 2 0 {name=C1
model=cap_cmim
spiceprefix=X
w=2.166e-05
l=2.166e-05
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 -440 2 1 {name=M40
model=sg13_lv_pmos
spiceprefix=X
w=0.00012
l=1.3e-07
ng=24
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -440 0 1 {name=M39
model=sg13_lv_nmos
spiceprefix=X
w=6e-05
l=1.3e-07
ng=12
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 4940 -700 0 0 {name=M9
model=sg13_lv_pmos
spiceprefix=X
w=3.2e-05
l=4e-06
ng=2
m=1
}
C {sg13g2_pr/cap_cmim.sym} 5060 -300 0 0 {name=C2
model=cap_cmim
spiceprefix=X
w=5.644e-05
l=5.644e-05
m=1
}
C {sg13g2_pr/npn13G2.sym} 5280 -300 0 1 {name=QD[3:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 5420 -300 0 0 {name=QT[31:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -700 0 0 {name=l1 lab=PG}
C {lab_pin.sym} 200 -640 0 0 {name=l2 lab=SU}
C {lab_pin.sym} 120 -450 0 0 {name=l3 lab=VREG}
C {lab_pin.sym} 160 -360 0 0 {name=l4 lab=KICK}
C {lab_pin.sym} 240 -440 0 0 {name=l5 lab=PG}
C {lab_pin.sym} 340 -540 0 1 {name=l6 lab=VREG}
C {lab_pin.sym} 520 -560 0 0 {name=l7 lab=NB}
C {lab_pin.sym} 510 -700 0 0 {name=l8 lab=PG}
C {lab_pin.sym} 620 -500 0 0 {name=l9 lab=EA}
C {lab_pin.sym} 840 -620 0 1 {name=l10 lab=VP}
C {lab_pin.sym} 920 -700 0 0 {name=l11 lab=PG}
C {lab_pin.sym} 1060 -560 0 1 {name=l12 lab=NBIAS}
C {lab_pin.sym} 1290 -640 0 0 {name=l13 lab=RA}
C {lab_pin.sym} 1160 -520 0 0 {name=l14 lab=FB}
C {lab_pin.sym} 1560 -520 0 1 {name=l15 lab=VP}
C {lab_pin.sym} 1370 -520 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1290 -460 0 0 {name=l17 lab=RT}
C {lab_pin.sym} 1280 -360 0 0 {name=l18 lab=NBIAS}
C {lab_pin.sym} 1540 -640 0 0 {name=l19 lab=RG}
C {lab_pin.sym} 1580 -300 0 0 {name=l20 lab=NBIAS}
C {lab_pin.sym} 2000 -600 0 1 {name=l21 lab=RAIL}
C {lab_pin.sym} 2000 -150 0 1 {name=l22 lab=FB}
C {lab_pin.sym} 2310 -640 0 0 {name=l23 lab=SA}
C {lab_pin.sym} 2180 -520 0 0 {name=l24 lab=B}
C {lab_pin.sym} 2580 -520 0 1 {name=l25 lab=R}
C {lab_pin.sym} 2390 -520 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 2310 -460 0 0 {name=l27 lab=ST}
C {lab_pin.sym} 2300 -360 0 0 {name=l28 lab=NBIAS}
C {lab_pin.sym} 2560 -640 0 0 {name=l29 lab=SG}
C {lab_pin.sym} 2600 -300 0 0 {name=l30 lab=NBIAS}
C {lab_pin.sym} 2740 -600 0 1 {name=l31 lab=B}
C {lab_pin.sym} 2920 -700 0 0 {name=l32 lab=PG}
C {lab_pin.sym} 3060 -640 0 1 {name=l33 lab=R}
C {lab_pin.sym} 3400 -580 0 1 {name=l34 lab=VREG}
C {lab_pin.sym} 3400 -420 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 3430 -640 0 0 {name=l36 lab=SP}
C {lab_pin.sym} 3540 -520 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 3430 -360 0 0 {name=l38 lab=SN}
C {lab_pin.sym} 3540 -470 0 1 {name=l39 lab=VREG}
C {lab_pin.sym} 3390 -500 0 0 {name=l40 lab=S1}
C {lab_pin.sym} 3790 -500 0 0 {name=l41 lab=S2}
C {lab_pin.sym} 3950 -500 0 0 {name=l42 lab=S3}
C {lab_pin.sym} 4060 -660 0 0 {name=l43 lab=RAIL}
C {lab_pin.sym} 4120 -500 0 0 {name=l44 lab=D}
C {lab_pin.sym} 4360 -440 0 0 {name=l45 lab=S2}
C {lab_pin.sym} 4520 -440 0 1 {name=l46 lab=VREG}
C {lab_pin.sym} 4700 -440 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 4860 -440 0 1 {name=l48 lab=S1}
C {lab_pin.sym} 4570 -520 0 0 {name=l49 lab=B}
C {lab_pin.sym} 4880 -700 0 0 {name=l50 lab=PG}
C {lab_pin.sym} 4870 -380 0 0 {name=l51 lab=N}
C {devices/title.sym} -80 140 0 0 {name=l52 author=""}
