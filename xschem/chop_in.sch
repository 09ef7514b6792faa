v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
chop_in.sch  input chopper
--------------------------------------------} -400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=XP}
C {lab_pin.sym} 220 130 0 1 {name=l2 lab=SP}
C {lab_pin.sym} 220 100 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 180 100 0 0 {name=l4 lab=PHA}
T {small switch, low injection} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=MA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 1 {name=l5 lab=XN}
C {lab_pin.sym} 480 130 0 1 {name=l6 lab=SN}
C {lab_pin.sym} 480 100 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 440 100 0 0 {name=l8 lab=PHA}
T {matched to MA1} 500 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l9 lab=XN}
C {lab_pin.sym} 740 130 0 1 {name=l10 lab=SP}
C {lab_pin.sym} 740 100 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 700 100 0 0 {name=l12 lab=PHB}
T {matched to MA1} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 100 0 0 {name=MB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l13 lab=XP}
C {lab_pin.sym} 1000 130 0 1 {name=l14 lab=SN}
C {lab_pin.sym} 1000 100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 960 100 0 0 {name=l16 lab=PHB}
T {matched to MA1} 1020 40 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=SP}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=SN}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=XP}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=XN}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=PHA}
C {ipin.sym} -400 0 0 0 {name=p6 lab=PHB}
C {iopin.sym} -400 40 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p8 lab=VSS}
