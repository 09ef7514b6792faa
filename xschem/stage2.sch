v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==================================================
stage2.sch
Miller-compensated common-source second stage
==================================================} -400 -560 0 0 0.2 0.2 {}
C {ipin.sym} -380 -420 0 0 {name=p1 lab=G2P}
C {ipin.sym} -380 -390 0 0 {name=p2 lab=G2N}
C {opin.sym} -380 -360 0 0 {name=p3 lab=OUTP}
C {opin.sym} -380 -330 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -380 -300 0 0 {name=p5 lab=PLG}
C {iopin.sym} -380 -270 0 0 {name=p6 lab=VDD}
C {iopin.sym} -380 -240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 l=4u w=21u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l9 lab=OUTN}
C {lab_pin.sym} 20 -200 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l11 lab=PLG}
T {load, 21 PMOS units, 21:1 to cmfb2 diode,
holds the outputs above VREF} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M4 l=4u w=21u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 420 -170 0 1 {name=l13 lab=OUTP}
C {lab_pin.sym} 420 -200 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l15 lab=PLG}
T {load, 21 PMOS units, 21:1 to cmfb2 diode,
holds the outputs above VREF} 460 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=3.4u w=6.02u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l16 lab=OUTN}
C {lab_pin.sym} 20 130 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l19 lab=G2P}
T {driver, 7 replica fingers, 1.75 uA,
20.5 um2 for the unchopped offset} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M2 l=3.4u w=6.02u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l20 lab=OUTP}
C {lab_pin.sym} 420 130 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 380 100 0 0 {name=l23 lab=G2N}
T {driver, 7 replica fingers, 1.75 uA,
20.5 um2 for the unchopped offset} 460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -50 0 0 {name=C1 model=cap_cmim w=51.5e-6 l=51.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -80 0 1 {name=l24 lab=ZP}
C {lab_pin.sym} -300 -20 0 1 {name=l25 lab=OUTN}
T {Cc 4.0 pF, bottom plate on drain} -280 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -50 0 0 {name=C2 model=cap_cmim w=51.5e-6 l=51.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -80 0 1 {name=l26 lab=ZN}
C {lab_pin.sym} 700 -20 0 1 {name=l27 lab=OUTP}
T {Cc 4.0 pF, bottom plate on drain} 720 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 150 0 0 {name=R1 w=1e-6 l=480e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 120 0 1 {name=l28 lab=G2P}
C {lab_pin.sym} -300 180 0 1 {name=l29 lab=ZP}
T {Rz 124 kOhm, lead zero near 0.38 MHz,
set against the driver gate load} -280 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 150 0 0 {name=R2 w=1e-6 l=480e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 120 0 1 {name=l30 lab=G2N}
C {lab_pin.sym} 700 180 0 1 {name=l31 lab=ZN}
T {Rz 124 kOhm, lead zero near 0.38 MHz,
set against the driver gate load} 720 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -600 -250 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -600 -280 0 1 {name=l32 lab=OUTN}
C {lab_pin.sym} -600 -220 0 1 {name=l33 lab=VSS}
T {output route to pad and fbnet} -580 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -600 -50 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -600 -80 0 1 {name=l34 lab=OUTP}
C {lab_pin.sym} -600 -20 0 1 {name=l35 lab=VSS}
T {output route to pad and fbnet} -580 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -600 150 0 0 {name=C5 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} -600 120 0 1 {name=l36 lab=OUTN}
C {lab_pin.sym} -600 180 0 1 {name=l37 lab=VSS}
T {Cc bottom plate to substrate} -580 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -600 350 0 0 {name=C6 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} -600 320 0 1 {name=l38 lab=OUTP}
C {lab_pin.sym} -600 380 0 1 {name=l39 lab=VSS}
T {Cc bottom plate to substrate} -580 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -250 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 -280 0 1 {name=l40 lab=G2P}
C {lab_pin.sym} 1000 -220 0 1 {name=l41 lab=VSS}
T {gate route from chop_out} 1020 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -50 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 -80 0 1 {name=l42 lab=G2N}
C {lab_pin.sym} 1000 -20 0 1 {name=l43 lab=VSS}
T {gate route from chop_out} 1020 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 150 0 0 {name=C9 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1000 120 0 1 {name=l44 lab=PLG}
C {lab_pin.sym} 1000 180 0 1 {name=l45 lab=VSS}
T {load gate route from cmfb2} 1020 140 0 0 0.2 0.2 {}
