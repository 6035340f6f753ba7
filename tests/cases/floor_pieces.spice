* Capacitors for the wiring floor tests: net X is A/D and A/G, net S is B/S
* X to S: 1.0 + 0.5 fF, X to VSS: 2.0 fF, X to X: 4.0 fF (inside), S to VSS: 0.25 fF
X0 A/D A/G B/S VSS sg13_hv_nmos w=4u l=1u
C0 A/D B/S 1.0f
C1 A/G B/S 0.5f
C2 A/D VSS 2f
C3 A/D A/G 4f
C4 B/S VSS 250a
