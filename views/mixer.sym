v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -80 {}
L 7 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout sim_pinnumber=1}
T {VDD} -75 -66 0 0 0.2 0.2 {}
L 7 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VSS dir=inout sim_pinnumber=2}
T {VSS} -75 -46 0 0 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=LO_P dir=inout sim_pinnumber=3}
T {LO_P} -75 -26 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=LO_N dir=inout sim_pinnumber=4}
T {LO_N} -75 -6 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=IF_P dir=inout sim_pinnumber=5}
T {IF_P} -75 14 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IF_N dir=inout sim_pinnumber=6}
T {IF_N} -75 34 0 0 0.2 0.2 {}
L 7 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=RF dir=inout sim_pinnumber=7}
T {RF} 75 -16 0 1 0.2 0.2 {}
T {@symname} -25 -75 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
