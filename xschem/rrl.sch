v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
rrl.sch  ripple-reduction loop
--------------------------------------------} -260 -160 0 0 0.2 0.2 {}
N 120 130 120 150 {lab=R1}
N 120 210 120 230 {lab=R2}
N 120 290 120 310 {lab=R3}
N 120 70 120 40 {lab=VDD}
N 120 370 120 870 {lab=VR}
N 80 900 80 850 {lab=VR}
N 80 850 120 850 {lab=VR}
N 120 930 120 950 {lab=RD}
N 80 980 80 900 {lab=VR}
N 120 1010 120 1060 {lab=VSS}
N 500 170 500 100 {lab=OUTP}
N 900 170 900 100 {lab=OUTN}
N 500 230 500 300 {lab=SP3}
N 900 230 900 300 {lab=SN3}
N 440 370 440 330 {lab=SP3}
N 440 330 560 330 {lab=SP3}
N 560 370 560 330 {lab=SP3}
N 500 300 500 330 {lab=SP3}
N 440 430 440 460 {lab=VR}
N 440 460 560 460 {lab=VR}
N 560 430 560 460 {lab=VR}
N 840 370 840 330 {lab=SN3}
N 840 330 960 330 {lab=SN3}
N 960 370 960 330 {lab=SN3}
N 900 300 900 330 {lab=SN3}
N 840 430 840 460 {lab=VR}
N 840 460 960 460 {lab=VR}
N 960 430 960 460 {lab=VR}
N 1320 130 1320 150 {lab=T31}
N 1320 210 1320 230 {lab=T32}
N 1320 290 1320 310 {lab=T33}
N 1320 70 1320 40 {lab=VDD}
N 1320 370 1320 740 {lab=T3}
N 1260 770 1260 740 {lab=T3}
N 1380 770 1380 740 {lab=T3}
N 1260 740 1380 740 {lab=T3}
N 1260 830 1260 900 {lab=DP3}
N 1380 830 1380 900 {lab=DN3}
N 1120 970 1120 950 {lab=DP3}
N 1120 1030 1120 1080 {lab=MD}
N 1280 970 1280 950 {lab=DN3}
N 1280 1030 1280 1080 {lab=MD}
N 1460 970 1460 950 {lab=DP3}
N 1460 1030 1460 1080 {lab=VO}
N 1620 970 1620 950 {lab=DN3}
N 1620 1030 1620 1080 {lab=VO}
N 1120 1080 1280 1080 {lab=MD}
N 1460 1080 1620 1080 {lab=VO}
N 1260 1170 1260 1140 {lab=DP3}
N 1460 1170 1460 1140 {lab=DN3}
N 1260 1170 1260 1270 {lab=DP3}
N 1460 1170 1460 1270 {lab=DN3}
N 1300 1300 1420 1300 {lab=MD}
N 1260 1330 1260 1350 {lab=MP}
N 1460 1330 1460 1350 {lab=MN}
N 1300 1380 1420 1380 {lab=MD}
N 1260 1410 1260 1460 {lab=VSS}
N 1460 1410 1460 1460 {lab=VSS}
N 1260 1460 1460 1460 {lab=VSS}
N 1620 1080 1700 1080 {lab=VO}
N 1700 1080 1700 970 {lab=VO}
N 1700 970 1820 970 {lab=VO}
N 1820 1030 1820 1100 {lab=VI}
N 1820 1270 1860 1270 {lab=MD}
N 1860 1270 1860 1330 {lab=MD}
N 1820 1330 1860 1330 {lab=MD}
N 2100 1070 2100 1000 {lab=VI}
N 2100 1130 2100 1200 {lab=MD}
N 2100 1000 2200 1000 {lab=VI}
N 2200 1000 2200 1070 {lab=VI}
N 2200 1130 2200 1200 {lab=MD}
N 2100 1200 2200 1200 {lab=MD}
N 2620 70 2620 40 {lab=VDD}
N 2620 130 2620 240 {lab=T4}
N 2560 270 2560 240 {lab=T4}
N 2680 270 2680 240 {lab=T4}
N 2560 240 2680 240 {lab=T4}
N 2560 330 2560 420 {lab=FOLDP}
N 2680 330 2680 420 {lab=FOLDN}
N 2560 420 2480 420 {lab=FOLDP}
N 2480 420 2480 490 {lab=FOLDP}
N 2680 420 2760 420 {lab=FOLDN}
N 2760 420 2760 490 {lab=FOLDN}
N 2480 550 2480 570 {lab=KP}
N 2760 550 2760 570 {lab=KN}
N 2480 630 2480 680 {lab=VSS}
N 2760 630 2760 680 {lab=VSS}
N 2480 680 2760 680 {lab=VSS}
N 2620 970 2620 940 {lab=VDD}
N 2620 1030 2620 1070 {lab=ENB}
N 2620 1130 2620 1160 {lab=VSS}
N -200 1500 -160 1500 {lab=OUTP}
N -200 1540 -160 1540 {lab=OUTN}
N -200 1580 -160 1580 {lab=FOLDP}
N -200 1620 -160 1620 {lab=FOLDN}
N -200 1660 -160 1660 {lab=PHA}
N -200 1700 -160 1700 {lab=PHB}
N -200 1740 -160 1740 {lab=CHOP_EN}
N -200 1780 -160 1780 {lab=NBIAS}
N -200 1820 -160 1820 {lab=PBIAS}
N -200 1860 -160 1860 {lab=VDD}
N -200 1900 -160 1900 {lab=VSS}
T {four PBIAS units in series,
about 62 nA} 160 80 0 0 0.2 0.2 {}
T {matched unit} 160 160 0 0 0.2 0.2 {}
T {VR, the sense reset level: a replica
of the mirror diode MD at its density
(twice the width for twice the current),
so the OTA pair keeps its headroom} 160 780 0 0 0.2 0.2 {}
T {1.9 pF, blocks DC; large against the
Gm3 gate, so most of the ripple step
lands on SP3} 540 180 0 0 0.2 0.2 {}
T {matched to CSP} 940 180 0 0 0.2 0.2 {}
T {reset to VR in phase B} 480 380 0 0 0.2 0.2 {}
T {matched} 880 380 0 0 0.2 0.2 {}
T {reset in hold as well,
keeps the OTA off its rails} 560 470 0 0 0.2 0.2 {}
T {four PBIAS units, 62 nA tail:
the mirror then has the gate voltage
that ff at 85 C needs} 1360 80 0 0 0.2 0.2 {}
T {matched unit} 1360 160 0 0 0.2 0.2 {}
T {Gm3, 64 um2 a side:
8 % of its offset is left
at 52 % duty} 1060 720 0 1 0.2 0.2 {}
T {demodulator: which drain
feeds MD swaps each phase} 1160 980 0 0 0.2 0.2 {}
T {mirror, two units of 32 um in series, 31 nA: the integrator's
DC gain rests on its output resistance,
and ff at 85 C needs its gate voltage;
swapping the diode chops its mismatch} 1220 1290 0 1 0.2 0.2 {}
T {matched to MMP} 1500 1290 0 0 0.2 0.2 {}
T {hold switch, on while chopping;
small, its gate current is a DC
error into the integrator} 1860 980 0 0 0.2 0.2 {}
T {dummy of MH on MD: its gate current
is mirrored and cancels MH's} 1860 1280 0 0 0.2 0.2 {}
T {10 pF integrator in two halves, about 50 us
with Gm3 and Gm4; VI follows MD up at
power-up, so it starts balanced} 2260 1080 0 0 0.2 0.2 {}
T {one PBIAS unit, 0.25 uA:
range about 2.8 mV at the input} 2660 80 0 0 0.2 0.2 {}
T {Gm4 in weak inversion,
gm about gm1/25} 2360 220 0 1 0.2 0.2 {}
T {two NBIAS units take back
Gm4's 125 nA a side, so
cmfb1 sees no new current} 2440 500 0 1 0.2 0.2 {}
T {matched} 2800 500 0 0 0.2 0.2 {}
T {ENB high in hold} 2700 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MR1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 1 {name=l1 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 120 100 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 180 0 0 {name=MR2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 180 0 1 {name=l3 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 120 180 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 260 0 0 {name=MR3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 260 0 1 {name=l5 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 120 260 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 340 0 0 {name=MR4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 340 0 1 {name=l7 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 120 340 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 120 140 0 1 {name=l17 sig_type=std_logic lab=R1}
C {lab_wire.sym} 120 220 0 1 {name=l18 sig_type=std_logic lab=R2}
C {lab_wire.sym} 120 300 0 1 {name=l19 sig_type=std_logic lab=R3}
C {lab_pin.sym} 120 40 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 0 0 {name=MRD1 l=32u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 980 0 0 {name=MRD2 l=32u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1060 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 120 940 0 1 {name=l148 sig_type=std_logic lab=RD}
C {lab_pin.sym} 120 900 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 980 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 120 860 0 1 {name=l141 sig_type=std_logic lab=VR}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=CSP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=CSN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 100 0 0 {name=l28 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 900 100 0 0 {name=l29 sig_type=std_logic lab=OUTN}
C {lab_wire.sym} 500 300 0 0 {name=l30 sig_type=std_logic lab=SP3}
C {lab_wire.sym} 900 300 0 0 {name=l31 sig_type=std_logic lab=SN3}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=MSPB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 400 0 1 {name=l32 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 440 400 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 400 0 0 {name=MSPH l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 400 0 1 {name=l34 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 560 400 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 440 460 0 0 {name=l36 sig_type=std_logic lab=VR}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 400 0 0 {name=MSNB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 400 0 1 {name=l37 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 840 400 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 400 0 0 {name=MSNH l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 400 0 1 {name=l39 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 960 400 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 840 460 0 0 {name=l41 sig_type=std_logic lab=VR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=MT31 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 100 0 1 {name=l42 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1320 100 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 180 0 0 {name=MT32 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 180 0 1 {name=l44 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1320 180 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=MT33 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 260 0 1 {name=l46 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1320 260 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 340 0 0 {name=MT34 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 340 0 1 {name=l48 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1320 340 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1320 140 0 1 {name=l58 sig_type=std_logic lab=T31}
C {lab_wire.sym} 1320 220 0 1 {name=l59 sig_type=std_logic lab=T32}
C {lab_wire.sym} 1320 300 0 1 {name=l60 sig_type=std_logic lab=T33}
C {lab_wire.sym} 1320 720 0 1 {name=l65 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1320 40 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 800 0 0 {name=M3P l=8u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 800 0 1 {name=l67 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 1260 800 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 1 {name=M3N l=8u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 800 0 0 {name=l69 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 1380 800 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1260 900 0 0 {name=l71 sig_type=std_logic lab=DP3}
C {lab_wire.sym} 1380 900 0 1 {name=l72 sig_type=std_logic lab=DN3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1000 0 0 {name=MDA1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1000 0 1 {name=l73 sig_type=std_logic lab=PHA}
C {lab_pin.sym} 1120 1000 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1120 950 0 0 {name=l75 sig_type=std_logic lab=DP3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1000 0 0 {name=MDB2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1000 0 1 {name=l76 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 1280 1000 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1280 950 0 0 {name=l78 sig_type=std_logic lab=DN3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1000 0 0 {name=MDB1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1000 0 1 {name=l79 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 1460 1000 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1460 950 0 0 {name=l81 sig_type=std_logic lab=DP3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MDA2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1000 0 1 {name=l82 sig_type=std_logic lab=PHA}
C {lab_pin.sym} 1620 1000 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1620 950 0 0 {name=l84 sig_type=std_logic lab=DN3}
C {lab_wire.sym} 1260 1140 0 0 {name=l87 sig_type=std_logic lab=DP3}
C {lab_wire.sym} 1460 1140 0 1 {name=l88 sig_type=std_logic lab=DN3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1300 0 1 {name=MMP1 l=32u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1380 0 1 {name=MMP2 l=32u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1380 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1260 1340 0 1 {name=l150 sig_type=std_logic lab=MP}
C {lab_pin.sym} 1260 1300 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1300 0 0 {name=MMN1 l=32u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1380 0 0 {name=MMN2 l=32u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1380 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1460 1340 0 0 {name=l152 sig_type=std_logic lab=MN}
C {lab_wire.sym} 1360 1380 0 0 {name=l153 sig_type=std_logic lab=MD}
C {lab_pin.sym} 1460 1300 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1360 1300 0 0 {name=l144 sig_type=std_logic lab=MD}
C {lab_pin.sym} 1460 1460 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1200 1080 0 0 {name=l91 sig_type=std_logic lab=MD}
C {lab_wire.sym} 1540 1080 0 0 {name=l92 sig_type=std_logic lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1000 0 1 {name=l93 sig_type=std_logic lab=CHOP_EN}
C {lab_pin.sym} 1820 1000 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1820 1100 0 0 {name=l95 sig_type=std_logic lab=VI}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=MHD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1300 0 1 {name=l96 sig_type=std_logic lab=CHOP_EN}
C {lab_pin.sym} 1820 1300 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 1330 0 1 {name=l98 sig_type=std_logic lab=MD}
C {sg13g2_pr/cap_cmim.sym} 2100 1100 0 0 {name=CIA model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2200 1100 0 0 {name=CIB model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 2100 1000 0 0 {name=l99 sig_type=std_logic lab=VI}
C {lab_pin.sym} 2100 1200 0 0 {name=l100 sig_type=std_logic lab=MD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 100 0 0 {name=MT4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 100 0 1 {name=l101 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 2620 100 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 40 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 300 0 0 {name=M4I l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 300 0 1 {name=l104 sig_type=std_logic lab=VI}
C {lab_pin.sym} 2560 300 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 300 0 1 {name=M4R l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 300 0 0 {name=l106 sig_type=std_logic lab=MD}
C {lab_pin.sym} 2680 300 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2620 200 0 1 {name=l108 sig_type=std_logic lab=T4}
C {lab_wire.sym} 2560 420 0 0 {name=l109 sig_type=std_logic lab=FOLDP}
C {lab_wire.sym} 2680 420 0 1 {name=l110 sig_type=std_logic lab=FOLDN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 520 0 1 {name=MKP1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 520 0 0 {name=l111 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 2480 520 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 1 {name=MKP2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 600 0 0 {name=l113 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 2480 600 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 520 0 0 {name=MKN1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 520 0 1 {name=l115 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 2760 520 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 600 0 0 {name=MKN2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 600 0 1 {name=l117 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 2760 600 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2480 560 0 0 {name=l119 sig_type=std_logic lab=KP}
C {lab_wire.sym} 2760 560 0 1 {name=l120 sig_type=std_logic lab=KN}
C {lab_pin.sym} 2760 680 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1000 0 0 {name=MIP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1000 0 1 {name=l122 sig_type=std_logic lab=CHOP_EN}
C {lab_pin.sym} 2620 1000 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1100 0 0 {name=MIN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1100 0 1 {name=l124 sig_type=std_logic lab=CHOP_EN}
C {lab_pin.sym} 2620 1100 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 940 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2620 1050 0 1 {name=l127 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2620 1160 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 1500 0 1 {name=l129 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -160 1540 0 1 {name=l130 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -160 1580 0 1 {name=l131 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} -160 1620 0 1 {name=l132 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} -160 1660 0 1 {name=l133 sig_type=std_logic lab=PHA}
C {lab_pin.sym} -160 1700 0 1 {name=l134 sig_type=std_logic lab=PHB}
C {lab_pin.sym} -160 1740 0 1 {name=l135 sig_type=std_logic lab=CHOP_EN}
C {lab_pin.sym} -160 1780 0 1 {name=l136 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -160 1820 0 1 {name=l137 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -160 1860 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -160 1900 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {ipin.sym} -200 1500 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -200 1540 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -200 1580 0 1 {name=p3 lab=FOLDP}
C {iopin.sym} -200 1620 0 1 {name=p4 lab=FOLDN}
C {ipin.sym} -200 1660 0 0 {name=p5 lab=PHA}
C {ipin.sym} -200 1700 0 0 {name=p6 lab=PHB}
C {ipin.sym} -200 1740 0 0 {name=p7 lab=CHOP_EN}
C {ipin.sym} -200 1780 0 0 {name=p8 lab=NBIAS}
C {ipin.sym} -200 1820 0 0 {name=p9 lab=PBIAS}
C {iopin.sym} -200 1860 0 1 {name=p10 lab=VDD}
C {iopin.sym} -200 1900 0 1 {name=p11 lab=VSS}
