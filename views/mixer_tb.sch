v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {mixer.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -60 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -100 -40 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -100 -20 0 0 {name=l3 lab=lo_p}
C {lab_pin.sym} -100 0 0 0 {name=l4 lab=lo_n}
C {lab_pin.sym} -100 20 0 0 {name=l5 lab=if_p}
C {lab_pin.sym} -100 40 0 0 {name=l6 lab=if_n}
C {lab_pin.sym} 100 -10 0 1 {name=l7 lab=rf}
