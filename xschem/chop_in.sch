v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
chop_in.sch  input chopper
--------------------------------------------} -260 -100 0 0 0.2 0.2 {}
N 0 200 10 200 {lab=VSS}
N 10 200 10 150 {lab=VSS}
N 300 200 310 200 {lab=VSS}
N 310 200 310 150 {lab=VSS}
N 700 200 690 200 {lab=VSS}
N 690 200 690 150 {lab=VSS}
N 1000 200 990 200 {lab=VSS}
N 990 200 990 150 {lab=VSS}
N -200 100 0 100 {lab=SP}
N 0 100 300 100 {lab=SP}
N 0 100 0 170 {lab=SP}
N 300 100 300 170 {lab=SP}
N -200 60 700 60 {lab=SN}
N 700 60 1000 60 {lab=SN}
N 700 60 700 170 {lab=SN}
N 1000 60 1000 170 {lab=SN}
N 0 230 0 330 {lab=XP}
N 0 330 0 380 {lab=XP}
N 1000 230 1000 310 {lab=XN}
N 1000 310 1000 340 {lab=XN}
N 300 230 300 250 {lab=XN}
N 300 250 1000 310 {lab=XN}
N 700 230 700 250 {lab=XP}
N 700 250 0 330 {lab=XP}
N 0 380 1200 380 {lab=XP}
N 1000 340 1200 340 {lab=XN}
N -200 480 -160 480 {lab=PHA}
N -200 520 -160 520 {lab=PHB}
N -200 580 -160 580 {lab=VDD}
N -200 620 -160 620 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 200 2 1 {name=MA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10 150 0 1 {name=l1 sig_type=std_logic lab=VSS}
T {small switch, low
injection} 95 172 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 200 0 0 {name=l2 sig_type=std_logic lab=PHA}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 200 2 1 {name=MB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 310 150 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {matched to MA1} 395 172 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 200 0 0 {name=l4 sig_type=std_logic lab=PHB}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 2 0 {name=MB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 690 150 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {matched to MA1} 605 172 0 1 0.2 0.2 {}
C {lab_pin.sym} 740 200 0 1 {name=l6 sig_type=std_logic lab=PHB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 200 2 0 {name=MA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 990 150 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {matched to MA1} 905 172 0 1 0.2 0.2 {}
C {lab_pin.sym} 1040 200 0 1 {name=l8 sig_type=std_logic lab=PHA}
C {lab_pin.sym} -160 480 0 1 {name=l9 sig_type=std_logic lab=PHA}
C {lab_pin.sym} -160 520 0 1 {name=l10 sig_type=std_logic lab=PHB}
C {lab_pin.sym} -160 620 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 100 0 1 {name=p1 lab=SP}
C {iopin.sym} -200 60 0 1 {name=p2 lab=SN}
C {iopin.sym} 1200 380 0 0 {name=p3 lab=XP}
C {iopin.sym} 1200 340 0 0 {name=p4 lab=XN}
C {ipin.sym} -200 480 0 0 {name=p5 lab=PHA}
C {ipin.sym} -200 520 0 0 {name=p6 lab=PHB}
C {iopin.sym} -200 580 0 1 {name=p7 lab=VDD}
C {iopin.sym} -200 620 0 1 {name=p8 lab=VSS}
