v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @symname"
template="name=xh"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} -60 -35 0 0 0.2 0.2 {}
