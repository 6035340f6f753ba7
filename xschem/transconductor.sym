v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=VC dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=V0 dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.25 0.25 {}
T {INP} -75 -45 0 0 0.2 0.2 {}
T {INN} -75 -25 0 0 0.2 0.2 {}
T {VC} -75 15 0 0 0.2 0.2 {}
T {V0} -75 35 0 0 0.2 0.2 {}
T {OUTP} 75 -25 0 1 0.2 0.2 {}
T {OUTN} 75 15 0 1 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.2 0.2 {}
T {VSS} 5 60 0 0 0.2 0.2 {}
