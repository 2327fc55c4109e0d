v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file dirname [abs_sym_path figduo.sym]]/figduo.spice)"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -102.5 -42.5 -97.5 -37.5 {name=rf dir=in sim_pinnumber=3}
B 5 -102.5 -22.5 -97.5 -17.5 {name=lo dir=in sim_pinnumber=4}
B 5 97.5 -22.5 102.5 -17.5 {name=if_p dir=out sim_pinnumber=5}
B 5 97.5 -2.5 102.5 2.5 {name=if_n dir=out sim_pinnumber=6}
B 5 -102.5 -2.5 -97.5 2.5 {name=ibias dir=in sim_pinnumber=7}
B 5 -102.5 17.5 -97.5 22.5 {name=bias_en dir=in sim_pinnumber=8}
B 5 -102.5 37.5 -97.5 42.5 {name=shm_en dir=in sim_pinnumber=9}
B 5 -102.5 57.5 -97.5 62.5 {name=fm_en dir=in sim_pinnumber=10}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
T {vdd} 5 -78 0 0 0.15 0.15 {}
T {vss} 5 68 0 0 0.15 0.15 {}
T {rf} -76 -46 0 0 0.15 0.15 {}
T {lo} -76 -26 0 0 0.15 0.15 {}
T {ibias} -76 -6 0 0 0.15 0.15 {}
T {bias_en} -76 14 0 0 0.15 0.15 {}
T {shm_en} -76 34 0 0 0.15 0.15 {}
T {fm_en} -76 54 0 0 0.15 0.15 {}
T {if_p} 50 -26 0 0 0.15 0.15 {}
T {if_n} 50 -6 0 0 0.15 0.15 {}
