v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
rrl.sch  ripple-reduction loop
--------------------------------------------} -260 -160 0 0 0.2 0.2 {}
T {VR reference} 40 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MR1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 130 120 150 {lab=R1}
C {lab_pin.sym} 120 150 0 0 {name=l1 sig_type=std_logic lab=R1}
N 120 70 120 50 {lab=VDD}
C {lab_pin.sym} 120 50 0 0 {name=l2 sig_type=std_logic lab=VDD}
N 80 100 60 100 {lab=PBIAS}
C {lab_pin.sym} 60 100 0 1 {name=l3 sig_type=std_logic lab=PBIAS}
N 120 100 140 100 {lab=VDD}
C {lab_pin.sym} 140 100 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {four PBIAS units in series,
about 62 nA} 160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 250 0 0 {name=MR2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 280 120 300 {lab=R2}
C {lab_pin.sym} 120 300 0 0 {name=l5 sig_type=std_logic lab=R2}
N 120 220 120 200 {lab=R1}
C {lab_pin.sym} 120 200 0 0 {name=l6 sig_type=std_logic lab=R1}
N 80 250 60 250 {lab=PBIAS}
C {lab_pin.sym} 60 250 0 1 {name=l7 sig_type=std_logic lab=PBIAS}
N 120 250 140 250 {lab=VDD}
C {lab_pin.sym} 140 250 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {matched unit} 160 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=MR3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 430 120 450 {lab=R3}
C {lab_pin.sym} 120 450 0 0 {name=l9 sig_type=std_logic lab=R3}
N 120 370 120 350 {lab=R2}
C {lab_pin.sym} 120 350 0 0 {name=l10 sig_type=std_logic lab=R2}
N 80 400 60 400 {lab=PBIAS}
C {lab_pin.sym} 60 400 0 1 {name=l11 sig_type=std_logic lab=PBIAS}
N 120 400 140 400 {lab=VDD}
C {lab_pin.sym} 140 400 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {matched unit} 160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 550 0 0 {name=MR4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 580 120 600 {lab=VR}
C {lab_pin.sym} 120 600 0 0 {name=l13 sig_type=std_logic lab=VR}
N 120 520 120 500 {lab=R3}
C {lab_pin.sym} 120 500 0 0 {name=l14 sig_type=std_logic lab=R3}
N 80 550 60 550 {lab=PBIAS}
C {lab_pin.sym} 60 550 0 1 {name=l15 sig_type=std_logic lab=PBIAS}
N 120 550 140 550 {lab=VDD}
C {lab_pin.sym} 140 550 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {matched unit} 160 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 750 0 0 {name=MRD1 l=56u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 720 120 700 {lab=VR}
C {lab_pin.sym} 120 700 0 0 {name=l17 sig_type=std_logic lab=VR}
N 120 780 120 800 {lab=RD}
C {lab_pin.sym} 120 800 0 0 {name=l18 sig_type=std_logic lab=RD}
N 80 750 60 750 {lab=VR}
C {lab_pin.sym} 60 750 0 1 {name=l19 sig_type=std_logic lab=VR}
N 120 750 140 750 {lab=VSS}
C {lab_pin.sym} 140 750 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {VR, the output common mode of the OTA
and of the integrator: long enough that the
loads keep their headroom at ff and 85 C,
short enough for the Gm4 tail at ss and -40 C} 160 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 0 0 {name=MRD2 l=56u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 870 120 850 {lab=RD}
C {lab_pin.sym} 120 850 0 0 {name=l21 sig_type=std_logic lab=RD}
N 120 930 120 950 {lab=VSS}
C {lab_pin.sym} 120 950 0 0 {name=l22 sig_type=std_logic lab=VSS}
N 80 900 60 900 {lab=VR}
C {lab_pin.sym} 60 900 0 1 {name=l23 sig_type=std_logic lab=VR}
N 120 900 140 900 {lab=VSS}
C {lab_pin.sym} 140 900 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {matched unit} 160 860 0 0 0.2 0.2 {}
T {sense, OUTP side} 560 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 620 60 0 0 {name=CSP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
N 620 30 620 10 {lab=OUTP}
C {lab_pin.sym} 620 10 0 0 {name=l25 sig_type=std_logic lab=OUTP}
N 620 90 620 110 {lab=GP}
C {lab_pin.sym} 620 110 0 0 {name=l26 sig_type=std_logic lab=GP}
T {1.0 pF, blocks DC;
with CFP sets the gain} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 60 0 0 {name=CFP model=cap_cmim w=8.8e-6 l=8.8e-6 m=1 spiceprefix=X}
N 820 30 820 10 {lab=SN3}
C {lab_pin.sym} 820 10 0 0 {name=l27 sig_type=std_logic lab=SN3}
N 820 90 820 110 {lab=GP}
C {lab_pin.sym} 820 110 0 0 {name=l28 sig_type=std_logic lab=GP}
T {0.12 pF: gain about 9, so that
one correction per period stays
below the whole error at balance} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 300 0 0 {name=MLAP l=11u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 640 330 640 350 {lab=SN3}
C {lab_pin.sym} 640 350 0 0 {name=l29 sig_type=std_logic lab=SN3}
N 640 270 640 250 {lab=VDD}
C {lab_pin.sym} 640 250 0 0 {name=l30 sig_type=std_logic lab=VDD}
N 600 300 580 300 {lab=PBIAS}
C {lab_pin.sym} 580 300 0 1 {name=l31 sig_type=std_logic lab=PBIAS}
N 640 300 660 300 {lab=VDD}
C {lab_pin.sym} 660 300 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {about 93 nA: brings the gate back
from an output step early in phase B} 680 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 450 0 0 {name=MAP l=64u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 420 640 400 {lab=SN3}
C {lab_pin.sym} 640 400 0 0 {name=l33 sig_type=std_logic lab=SN3}
N 640 480 640 500 {lab=VSS}
C {lab_pin.sym} 640 500 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 600 450 580 450 {lab=GP}
C {lab_pin.sym} 580 450 0 1 {name=l35 sig_type=std_logic lab=GP}
N 640 450 660 450 {lab=VSS}
C {lab_pin.sym} 660 450 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {common source, inverting; narrow and long,
so its reset level lifts the Gm3 tail
clear of the pair at ff and 85 C} 680 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 650 0 0 {name=MSPB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 620 640 600 {lab=GP}
C {lab_pin.sym} 640 600 0 0 {name=l37 sig_type=std_logic lab=GP}
N 640 680 640 700 {lab=SN3}
C {lab_pin.sym} 640 700 0 0 {name=l38 sig_type=std_logic lab=SN3}
N 600 650 580 650 {lab=PHB}
C {lab_pin.sym} 580 650 0 1 {name=l39 sig_type=std_logic lab=PHB}
N 640 650 660 650 {lab=VSS}
C {lab_pin.sym} 660 650 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {auto-zero in phase B} 680 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 800 0 0 {name=MSPH l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 770 640 750 {lab=GP}
C {lab_pin.sym} 640 750 0 0 {name=l41 sig_type=std_logic lab=GP}
N 640 830 640 850 {lab=SN3}
C {lab_pin.sym} 640 850 0 0 {name=l42 sig_type=std_logic lab=SN3}
N 600 800 580 800 {lab=ENB}
C {lab_pin.sym} 580 800 0 1 {name=l43 sig_type=std_logic lab=ENB}
N 640 800 660 800 {lab=VSS}
C {lab_pin.sym} 660 800 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {and in hold} 680 760 0 0 0.2 0.2 {}
T {sense, OUTN side} 1160 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1220 60 0 0 {name=CSN model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
N 1220 30 1220 10 {lab=OUTN}
C {lab_pin.sym} 1220 10 0 0 {name=l45 sig_type=std_logic lab=OUTN}
N 1220 90 1220 110 {lab=GN}
C {lab_pin.sym} 1220 110 0 0 {name=l46 sig_type=std_logic lab=GN}
T {matched to CSP} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1420 60 0 0 {name=CFN model=cap_cmim w=8.8e-6 l=8.8e-6 m=1 spiceprefix=X}
N 1420 30 1420 10 {lab=SP3}
C {lab_pin.sym} 1420 10 0 0 {name=l47 sig_type=std_logic lab=SP3}
N 1420 90 1420 110 {lab=GN}
C {lab_pin.sym} 1420 110 0 0 {name=l48 sig_type=std_logic lab=GN}
T {matched to CFP} 1460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 300 0 0 {name=MLAN l=11u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1240 330 1240 350 {lab=SP3}
C {lab_pin.sym} 1240 350 0 0 {name=l49 sig_type=std_logic lab=SP3}
N 1240 270 1240 250 {lab=VDD}
C {lab_pin.sym} 1240 250 0 0 {name=l50 sig_type=std_logic lab=VDD}
N 1200 300 1180 300 {lab=PBIAS}
C {lab_pin.sym} 1180 300 0 1 {name=l51 sig_type=std_logic lab=PBIAS}
N 1240 300 1260 300 {lab=VDD}
C {lab_pin.sym} 1260 300 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {matched to MLAP} 1280 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 450 0 0 {name=MAN l=64u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1240 420 1240 400 {lab=SP3}
C {lab_pin.sym} 1240 400 0 0 {name=l53 sig_type=std_logic lab=SP3}
N 1240 480 1240 500 {lab=VSS}
C {lab_pin.sym} 1240 500 0 0 {name=l54 sig_type=std_logic lab=VSS}
N 1200 450 1180 450 {lab=GN}
C {lab_pin.sym} 1180 450 0 1 {name=l55 sig_type=std_logic lab=GN}
N 1240 450 1260 450 {lab=VSS}
C {lab_pin.sym} 1260 450 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {matched to MAP} 1280 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 650 0 0 {name=MSNB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1240 620 1240 600 {lab=GN}
C {lab_pin.sym} 1240 600 0 0 {name=l57 sig_type=std_logic lab=GN}
N 1240 680 1240 700 {lab=SP3}
C {lab_pin.sym} 1240 700 0 0 {name=l58 sig_type=std_logic lab=SP3}
N 1200 650 1180 650 {lab=PHB}
C {lab_pin.sym} 1180 650 0 1 {name=l59 sig_type=std_logic lab=PHB}
N 1240 650 1260 650 {lab=VSS}
C {lab_pin.sym} 1260 650 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {matched} 1280 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 800 0 0 {name=MSNH l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1240 770 1240 750 {lab=GN}
C {lab_pin.sym} 1240 750 0 0 {name=l61 sig_type=std_logic lab=GN}
N 1240 830 1240 850 {lab=SP3}
C {lab_pin.sym} 1240 850 0 0 {name=l62 sig_type=std_logic lab=SP3}
N 1200 800 1180 800 {lab=ENB}
C {lab_pin.sym} 1180 800 0 1 {name=l63 sig_type=std_logic lab=ENB}
N 1240 800 1260 800 {lab=VSS}
C {lab_pin.sym} 1260 800 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {matched} 1280 760 0 0 0.2 0.2 {}
T {Gm3 and its loads} 1760 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 100 0 0 {name=MT3 l=75u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1840 130 1840 150 {lab=T3}
C {lab_pin.sym} 1840 150 0 0 {name=l65 sig_type=std_logic lab=T3}
N 1840 70 1840 50 {lab=VDD}
C {lab_pin.sym} 1840 50 0 0 {name=l66 sig_type=std_logic lab=VDD}
N 1800 100 1780 100 {lab=PBIAS}
C {lab_pin.sym} 1780 100 0 1 {name=l67 sig_type=std_logic lab=PBIAS}
N 1840 100 1860 100 {lab=VDD}
C {lab_pin.sym} 1860 100 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {tail, about 7 nA: keeps the kick of a
step 13 us into phase A under 5 mV, yet
slews 1.8 mV away in four periods with
the wiring of the drawn core} 1880 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 300 0 0 {name=M3P l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1840 330 1840 350 {lab=DP3}
C {lab_pin.sym} 1840 350 0 0 {name=l69 sig_type=std_logic lab=DP3}
N 1840 270 1840 250 {lab=T3}
C {lab_pin.sym} 1840 250 0 0 {name=l70 sig_type=std_logic lab=T3}
N 1800 300 1780 300 {lab=SP3}
C {lab_pin.sym} 1780 300 0 1 {name=l71 sig_type=std_logic lab=SP3}
N 1840 300 1860 300 {lab=VDD}
C {lab_pin.sym} 1860 300 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {weak inversion; small drains
on the switched nodes} 1880 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 300 0 0 {name=M3N l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2140 330 2140 350 {lab=DN3}
C {lab_pin.sym} 2140 350 0 0 {name=l73 sig_type=std_logic lab=DN3}
N 2140 270 2140 250 {lab=T3}
C {lab_pin.sym} 2140 250 0 0 {name=l74 sig_type=std_logic lab=T3}
N 2100 300 2080 300 {lab=SN3}
C {lab_pin.sym} 2080 300 0 1 {name=l75 sig_type=std_logic lab=SN3}
N 2140 300 2160 300 {lab=VDD}
C {lab_pin.sym} 2160 300 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {matched to M3P} 2180 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 500 0 0 {name=MLP l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1840 470 1840 450 {lab=DP3}
C {lab_pin.sym} 1840 450 0 0 {name=l77 sig_type=std_logic lab=DP3}
N 1840 530 1840 550 {lab=LP}
C {lab_pin.sym} 1840 550 0 0 {name=l78 sig_type=std_logic lab=LP}
N 1800 500 1780 500 {lab=CM3}
C {lab_pin.sym} 1780 500 0 1 {name=l79 sig_type=std_logic lab=CM3}
N 1840 500 1860 500 {lab=VSS}
C {lab_pin.sym} 1860 500 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {self-cascode load: the OTA's gain
without a cascode bias} 1880 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 650 0 0 {name=MLP2 l=64u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1840 620 1840 600 {lab=LP}
C {lab_pin.sym} 1840 600 0 0 {name=l81 sig_type=std_logic lab=LP}
N 1840 680 1840 700 {lab=VSS}
C {lab_pin.sym} 1840 700 0 0 {name=l82 sig_type=std_logic lab=VSS}
N 1800 650 1780 650 {lab=CM3}
C {lab_pin.sym} 1780 650 0 1 {name=l83 sig_type=std_logic lab=CM3}
N 1840 650 1860 650 {lab=VSS}
C {lab_pin.sym} 1860 650 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {in triode under MLP} 1880 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 500 0 0 {name=MLN l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2140 470 2140 450 {lab=DN3}
C {lab_pin.sym} 2140 450 0 0 {name=l85 sig_type=std_logic lab=DN3}
N 2140 530 2140 550 {lab=LN}
C {lab_pin.sym} 2140 550 0 0 {name=l86 sig_type=std_logic lab=LN}
N 2100 500 2080 500 {lab=CM3}
C {lab_pin.sym} 2080 500 0 1 {name=l87 sig_type=std_logic lab=CM3}
N 2140 500 2160 500 {lab=VSS}
C {lab_pin.sym} 2160 500 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {matched to MLP} 2180 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 650 0 0 {name=MLN2 l=64u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2140 620 2140 600 {lab=LN}
C {lab_pin.sym} 2140 600 0 0 {name=l89 sig_type=std_logic lab=LN}
N 2140 680 2140 700 {lab=VSS}
C {lab_pin.sym} 2140 700 0 0 {name=l90 sig_type=std_logic lab=VSS}
N 2100 650 2080 650 {lab=CM3}
C {lab_pin.sym} 2080 650 0 1 {name=l91 sig_type=std_logic lab=CM3}
N 2140 650 2160 650 {lab=VSS}
C {lab_pin.sym} 2160 650 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {matched to MLP2} 2180 610 0 0 0.2 0.2 {}
T {common-mode feedback} 2460 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 100 0 0 {name=MTC l=98u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2540 130 2540 150 {lab=TC}
C {lab_pin.sym} 2540 150 0 0 {name=l93 sig_type=std_logic lab=TC}
N 2540 70 2540 50 {lab=VDD}
C {lab_pin.sym} 2540 50 0 0 {name=l94 sig_type=std_logic lab=VDD}
N 2500 100 2480 100 {lab=PBIAS}
C {lab_pin.sym} 2480 100 0 1 {name=l95 sig_type=std_logic lab=PBIAS}
N 2540 100 2560 100 {lab=VDD}
C {lab_pin.sym} 2560 100 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {about 5 nA} 2580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 300 0 0 {name=MCA l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2540 330 2540 350 {lab=VSS}
C {lab_pin.sym} 2540 350 0 0 {name=l97 sig_type=std_logic lab=VSS}
N 2540 270 2540 250 {lab=TC}
C {lab_pin.sym} 2540 250 0 0 {name=l98 sig_type=std_logic lab=TC}
N 2500 300 2480 300 {lab=VO}
C {lab_pin.sym} 2480 300 0 1 {name=l99 sig_type=std_logic lab=VO}
N 2540 300 2560 300 {lab=VDD}
C {lab_pin.sym} 2560 300 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {senses VO and VOM, which are
not switched, so the switched
nodes stay small} 2580 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 450 0 0 {name=MCB l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2540 480 2540 500 {lab=VSS}
C {lab_pin.sym} 2540 500 0 0 {name=l101 sig_type=std_logic lab=VSS}
N 2540 420 2540 400 {lab=TC}
C {lab_pin.sym} 2540 400 0 0 {name=l102 sig_type=std_logic lab=TC}
N 2500 450 2480 450 {lab=VOM}
C {lab_pin.sym} 2480 450 0 1 {name=l103 sig_type=std_logic lab=VOM}
N 2540 450 2560 450 {lab=VDD}
C {lab_pin.sym} 2560 450 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {matched to MCA} 2580 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 300 0 0 {name=MCR1 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2840 330 2840 350 {lab=CM3}
C {lab_pin.sym} 2840 350 0 0 {name=l105 sig_type=std_logic lab=CM3}
N 2840 270 2840 250 {lab=TC}
C {lab_pin.sym} 2840 250 0 0 {name=l106 sig_type=std_logic lab=TC}
N 2800 300 2780 300 {lab=VR}
C {lab_pin.sym} 2780 300 0 1 {name=l107 sig_type=std_logic lab=VR}
N 2840 300 2860 300 {lab=VDD}
C {lab_pin.sym} 2860 300 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {reference side,
two units of MCA} 2880 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 450 0 0 {name=MCR2 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2840 480 2840 500 {lab=CM3}
C {lab_pin.sym} 2840 500 0 0 {name=l109 sig_type=std_logic lab=CM3}
N 2840 420 2840 400 {lab=TC}
C {lab_pin.sym} 2840 400 0 0 {name=l110 sig_type=std_logic lab=TC}
N 2800 450 2780 450 {lab=VR}
C {lab_pin.sym} 2780 450 0 1 {name=l111 sig_type=std_logic lab=VR}
N 2840 450 2860 450 {lab=VDD}
C {lab_pin.sym} 2860 450 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {matched unit} 2880 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 650 0 0 {name=MCD l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2840 620 2840 600 {lab=CM3}
C {lab_pin.sym} 2840 600 0 0 {name=l113 sig_type=std_logic lab=CM3}
N 2840 680 2840 700 {lab=LD}
C {lab_pin.sym} 2840 700 0 0 {name=l114 sig_type=std_logic lab=LD}
N 2800 650 2780 650 {lab=CM3}
C {lab_pin.sym} 2780 650 0 1 {name=l115 sig_type=std_logic lab=CM3}
N 2840 650 2860 650 {lab=VSS}
C {lab_pin.sym} 2860 650 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {diode for the loads,
as MLP} 2880 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 800 0 0 {name=MCD2 l=64u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2840 770 2840 750 {lab=LD}
C {lab_pin.sym} 2840 750 0 0 {name=l117 sig_type=std_logic lab=LD}
N 2840 830 2840 850 {lab=VSS}
C {lab_pin.sym} 2840 850 0 0 {name=l118 sig_type=std_logic lab=VSS}
N 2800 800 2780 800 {lab=CM3}
C {lab_pin.sym} 2780 800 0 1 {name=l119 sig_type=std_logic lab=CM3}
N 2840 800 2860 800 {lab=VSS}
C {lab_pin.sym} 2860 800 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {as MLP2} 2880 760 0 0 0.2 0.2 {}
T {demodulator} 3160 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 100 0 0 {name=MDA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3240 70 3240 50 {lab=DP3}
C {lab_pin.sym} 3240 50 0 0 {name=l121 sig_type=std_logic lab=DP3}
N 3240 130 3240 150 {lab=VOM}
C {lab_pin.sym} 3240 150 0 0 {name=l122 sig_type=std_logic lab=VOM}
N 3200 100 3180 100 {lab=PHA}
C {lab_pin.sym} 3180 100 0 1 {name=l123 sig_type=std_logic lab=PHA}
N 3240 100 3260 100 {lab=VSS}
C {lab_pin.sym} 3260 100 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {minimum size: each swap carries the
charge of the switched nodes
between VI and MD} 3280 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 250 0 0 {name=MDB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3240 220 3240 200 {lab=DN3}
C {lab_pin.sym} 3240 200 0 0 {name=l125 sig_type=std_logic lab=DN3}
N 3240 280 3240 300 {lab=VOM}
C {lab_pin.sym} 3240 300 0 0 {name=l126 sig_type=std_logic lab=VOM}
N 3200 250 3180 250 {lab=PHB}
C {lab_pin.sym} 3180 250 0 1 {name=l127 sig_type=std_logic lab=PHB}
N 3240 250 3260 250 {lab=VSS}
C {lab_pin.sym} 3260 250 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {matched} 3280 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 400 0 0 {name=MDB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3240 370 3240 350 {lab=DP3}
C {lab_pin.sym} 3240 350 0 0 {name=l129 sig_type=std_logic lab=DP3}
N 3240 430 3240 450 {lab=VO}
C {lab_pin.sym} 3240 450 0 0 {name=l130 sig_type=std_logic lab=VO}
N 3200 400 3180 400 {lab=PHB}
C {lab_pin.sym} 3180 400 0 1 {name=l131 sig_type=std_logic lab=PHB}
N 3240 400 3260 400 {lab=VSS}
C {lab_pin.sym} 3260 400 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {matched} 3280 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 550 0 0 {name=MDA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3240 520 3240 500 {lab=DN3}
C {lab_pin.sym} 3240 500 0 0 {name=l133 sig_type=std_logic lab=DN3}
N 3240 580 3240 600 {lab=VO}
C {lab_pin.sym} 3240 600 0 0 {name=l134 sig_type=std_logic lab=VO}
N 3200 550 3180 550 {lab=PHA}
C {lab_pin.sym} 3180 550 0 1 {name=l135 sig_type=std_logic lab=PHA}
N 3240 550 3260 550 {lab=VSS}
C {lab_pin.sym} 3260 550 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {matched} 3280 510 0 0 0.2 0.2 {}
T {hold} 3160 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 850 0 0 {name=MH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3240 820 3240 800 {lab=VO}
C {lab_pin.sym} 3240 800 0 0 {name=l137 sig_type=std_logic lab=VO}
N 3240 880 3240 900 {lab=VI}
C {lab_pin.sym} 3240 900 0 0 {name=l138 sig_type=std_logic lab=VI}
N 3200 850 3180 850 {lab=CHOP_EN}
C {lab_pin.sym} 3180 850 0 1 {name=l139 sig_type=std_logic lab=CHOP_EN}
N 3240 850 3260 850 {lab=VSS}
C {lab_pin.sym} 3260 850 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {hold switch, on while chopping;
small, its gate current is an error} 3280 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 1000 0 0 {name=MHM l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3240 970 3240 950 {lab=VOM}
C {lab_pin.sym} 3240 950 0 0 {name=l141 sig_type=std_logic lab=VOM}
N 3240 1030 3240 1050 {lab=MD}
C {lab_pin.sym} 3240 1050 0 0 {name=l142 sig_type=std_logic lab=MD}
N 3200 1000 3180 1000 {lab=CHOP_EN}
C {lab_pin.sym} 3180 1000 0 1 {name=l143 sig_type=std_logic lab=CHOP_EN}
N 3240 1000 3260 1000 {lab=VSS}
C {lab_pin.sym} 3260 1000 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {matched to MH on MD} 3280 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 1150 0 0 {name=MHT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3240 1120 3240 1100 {lab=VO}
C {lab_pin.sym} 3240 1100 0 0 {name=l145 sig_type=std_logic lab=VO}
N 3240 1180 3240 1200 {lab=VOM}
C {lab_pin.sym} 3240 1200 0 0 {name=l146 sig_type=std_logic lab=VOM}
N 3200 1150 3180 1150 {lab=ENB}
C {lab_pin.sym} 3180 1150 0 1 {name=l147 sig_type=std_logic lab=ENB}
N 3240 1150 3260 1150 {lab=VSS}
C {lab_pin.sym} 3260 1150 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {in hold, joins the OTA outputs, so an
off hold switch sees half the correction} 3280 1110 0 0 0.2 0.2 {}
T {integrator} 3760 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3820 100 0 0 {name=CIA model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
N 3820 70 3820 50 {lab=VI}
C {lab_pin.sym} 3820 50 0 0 {name=l149 sig_type=std_logic lab=VI}
N 3820 130 3820 150 {lab=MD}
C {lab_pin.sym} 3820 150 0 0 {name=l150 sig_type=std_logic lab=MD}
T {10 pF across VI and MD in two halves,
about 20 pF for a single-ended output} 3860 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3820 300 0 0 {name=CIB model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
N 3820 270 3820 250 {lab=VI}
C {lab_pin.sym} 3820 250 0 0 {name=l151 sig_type=std_logic lab=VI}
N 3820 330 3820 350 {lab=MD}
C {lab_pin.sym} 3820 350 0 0 {name=l152 sig_type=std_logic lab=MD}
T {matched} 3860 280 0 0 0.2 0.2 {}
T {Gm4} 4260 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 100 0 0 {name=MT4 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4340 130 4340 150 {lab=T4}
C {lab_pin.sym} 4340 150 0 0 {name=l153 sig_type=std_logic lab=T4}
N 4340 70 4340 50 {lab=VDD}
C {lab_pin.sym} 4340 50 0 0 {name=l154 sig_type=std_logic lab=VDD}
N 4300 100 4280 100 {lab=PBIAS}
C {lab_pin.sym} 4280 100 0 1 {name=l155 sig_type=std_logic lab=PBIAS}
N 4340 100 4360 100 {lab=VDD}
C {lab_pin.sym} 4360 100 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {twice a PBIAS unit, 0.5 uA: a 3-sigma
correction keeps most of Gm4's gain} 4380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 300 0 0 {name=M4I l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4340 330 4340 350 {lab=FOLDP}
C {lab_pin.sym} 4340 350 0 0 {name=l157 sig_type=std_logic lab=FOLDP}
N 4340 270 4340 250 {lab=T4}
C {lab_pin.sym} 4340 250 0 0 {name=l158 sig_type=std_logic lab=T4}
N 4300 300 4280 300 {lab=VI}
C {lab_pin.sym} 4280 300 0 1 {name=l159 sig_type=std_logic lab=VI}
N 4340 300 4360 300 {lab=VDD}
C {lab_pin.sym} 4360 300 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {weak inversion,
gm about gm1/12} 4380 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4620 300 0 0 {name=M4R l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4640 330 4640 350 {lab=FOLDN}
C {lab_pin.sym} 4640 350 0 0 {name=l161 sig_type=std_logic lab=FOLDN}
N 4640 270 4640 250 {lab=T4}
C {lab_pin.sym} 4640 250 0 0 {name=l162 sig_type=std_logic lab=T4}
N 4600 300 4580 300 {lab=MD}
C {lab_pin.sym} 4580 300 0 1 {name=l163 sig_type=std_logic lab=MD}
N 4640 300 4660 300 {lab=VDD}
C {lab_pin.sym} 4660 300 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {matched to M4I} 4680 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 500 0 0 {name=MKP1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4340 470 4340 450 {lab=FOLDP}
C {lab_pin.sym} 4340 450 0 0 {name=l165 sig_type=std_logic lab=FOLDP}
N 4340 530 4340 550 {lab=KP}
C {lab_pin.sym} 4340 550 0 0 {name=l166 sig_type=std_logic lab=KP}
N 4300 500 4280 500 {lab=NBIAS}
C {lab_pin.sym} 4280 500 0 1 {name=l167 sig_type=std_logic lab=NBIAS}
N 4340 500 4360 500 {lab=VSS}
C {lab_pin.sym} 4360 500 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {two double-width NBIAS units take
back Gm4's 250 nA a side} 4380 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 650 0 0 {name=MKP2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4340 620 4340 600 {lab=KP}
C {lab_pin.sym} 4340 600 0 0 {name=l169 sig_type=std_logic lab=KP}
N 4340 680 4340 700 {lab=VSS}
C {lab_pin.sym} 4340 700 0 0 {name=l170 sig_type=std_logic lab=VSS}
N 4300 650 4280 650 {lab=NBIAS}
C {lab_pin.sym} 4280 650 0 1 {name=l171 sig_type=std_logic lab=NBIAS}
N 4340 650 4360 650 {lab=VSS}
C {lab_pin.sym} 4360 650 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {matched unit} 4380 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 500 0 0 {name=MKN1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4640 470 4640 450 {lab=FOLDN}
C {lab_pin.sym} 4640 450 0 0 {name=l173 sig_type=std_logic lab=FOLDN}
N 4640 530 4640 550 {lab=KN}
C {lab_pin.sym} 4640 550 0 0 {name=l174 sig_type=std_logic lab=KN}
N 4600 500 4580 500 {lab=NBIAS}
C {lab_pin.sym} 4580 500 0 1 {name=l175 sig_type=std_logic lab=NBIAS}
N 4640 500 4660 500 {lab=VSS}
C {lab_pin.sym} 4660 500 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {matched} 4680 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 650 0 0 {name=MKN2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4640 620 4640 600 {lab=KN}
C {lab_pin.sym} 4640 600 0 0 {name=l177 sig_type=std_logic lab=KN}
N 4640 680 4640 700 {lab=VSS}
C {lab_pin.sym} 4640 700 0 0 {name=l178 sig_type=std_logic lab=VSS}
N 4600 650 4580 650 {lab=NBIAS}
C {lab_pin.sym} 4580 650 0 1 {name=l179 sig_type=std_logic lab=NBIAS}
N 4640 650 4660 650 {lab=VSS}
C {lab_pin.sym} 4660 650 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {matched unit} 4680 610 0 0 0.2 0.2 {}
T {hold control} 4260 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 950 0 0 {name=MIP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4340 980 4340 1000 {lab=ENB}
C {lab_pin.sym} 4340 1000 0 0 {name=l181 sig_type=std_logic lab=ENB}
N 4340 920 4340 900 {lab=VDD}
C {lab_pin.sym} 4340 900 0 0 {name=l182 sig_type=std_logic lab=VDD}
N 4300 950 4280 950 {lab=CHOP_EN}
C {lab_pin.sym} 4280 950 0 1 {name=l183 sig_type=std_logic lab=CHOP_EN}
N 4340 950 4360 950 {lab=VDD}
C {lab_pin.sym} 4360 950 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {ENB high in hold} 4380 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 1100 0 0 {name=MIN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4340 1070 4340 1050 {lab=ENB}
C {lab_pin.sym} 4340 1050 0 0 {name=l185 sig_type=std_logic lab=ENB}
N 4340 1130 4340 1150 {lab=VSS}
C {lab_pin.sym} 4340 1150 0 0 {name=l186 sig_type=std_logic lab=VSS}
N 4300 1100 4280 1100 {lab=CHOP_EN}
C {lab_pin.sym} 4280 1100 0 1 {name=l187 sig_type=std_logic lab=CHOP_EN}
N 4340 1100 4360 1100 {lab=VSS}
C {lab_pin.sym} 4360 1100 0 0 {name=l188 sig_type=std_logic lab=VSS}
N -200 1500 -160 1500 {lab=OUTP}
C {lab_pin.sym} -160 1500 0 1 {name=lp1 sig_type=std_logic lab=OUTP}
C {ipin.sym} -200 1500 0 0 {name=p1 lab=OUTP}
N -200 1540 -160 1540 {lab=OUTN}
C {lab_pin.sym} -160 1540 0 1 {name=lp2 sig_type=std_logic lab=OUTN}
C {ipin.sym} -200 1540 0 0 {name=p2 lab=OUTN}
N -200 1580 -160 1580 {lab=FOLDP}
C {lab_pin.sym} -160 1580 0 1 {name=lp3 sig_type=std_logic lab=FOLDP}
C {iopin.sym} -200 1580 0 1 {name=p3 lab=FOLDP}
N -200 1620 -160 1620 {lab=FOLDN}
C {lab_pin.sym} -160 1620 0 1 {name=lp4 sig_type=std_logic lab=FOLDN}
C {iopin.sym} -200 1620 0 1 {name=p4 lab=FOLDN}
N -200 1660 -160 1660 {lab=PHA}
C {lab_pin.sym} -160 1660 0 1 {name=lp5 sig_type=std_logic lab=PHA}
C {ipin.sym} -200 1660 0 0 {name=p5 lab=PHA}
N -200 1700 -160 1700 {lab=PHB}
C {lab_pin.sym} -160 1700 0 1 {name=lp6 sig_type=std_logic lab=PHB}
C {ipin.sym} -200 1700 0 0 {name=p6 lab=PHB}
N -200 1740 -160 1740 {lab=CHOP_EN}
C {lab_pin.sym} -160 1740 0 1 {name=lp7 sig_type=std_logic lab=CHOP_EN}
C {ipin.sym} -200 1740 0 0 {name=p7 lab=CHOP_EN}
N -200 1780 -160 1780 {lab=NBIAS}
C {lab_pin.sym} -160 1780 0 1 {name=lp8 sig_type=std_logic lab=NBIAS}
C {ipin.sym} -200 1780 0 0 {name=p8 lab=NBIAS}
N -200 1820 -160 1820 {lab=PBIAS}
C {lab_pin.sym} -160 1820 0 1 {name=lp9 sig_type=std_logic lab=PBIAS}
C {ipin.sym} -200 1820 0 0 {name=p9 lab=PBIAS}
N -200 1860 -160 1860 {lab=VDD}
C {lab_pin.sym} -160 1860 0 1 {name=lp10 sig_type=std_logic lab=VDD}
C {iopin.sym} -200 1860 0 1 {name=p10 lab=VDD}
N -200 1900 -160 1900 {lab=VSS}
C {lab_pin.sym} -160 1900 0 1 {name=lp11 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 1900 0 1 {name=p11 lab=VSS}
