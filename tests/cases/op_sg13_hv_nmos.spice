* sg13_hv_nmos at a table point with the source lifted
.lib cornerMOShv.lib mos_tt
.temp 27

* L = 1 um, Vsb = 0.4 V, Vgs = 1 V, Vds = 1.65 V, source at 0.5 V
XM1 d g s b sg13_hv_nmos w=8u l=1u ng=2
vs s 0 dc 0.5 ac 1
vg g 0 dc 1.5
vd d 0 dc 2.15
vb b 0 dc 0.1

.control
* Read the drain current at the bias and 5 mV either side on the gate
op
let id_centre = -i(vd)
alter vg dc = 1.505
op
let id_up = -i(vd)
alter vg dc = 1.495
op
let id_down = -i(vd)

* Per micron of the 8 um width
let id_per_um = op1.id_centre / 8
let gm_id = (op2.id_up - op3.id_down) / 0.01 / op1.id_centre
echo id_per_um = $&id_per_um
echo gm_id = $&gm_id

* Read cgs from the gate current at 1 MHz with the source driven
alter vg dc = 1.5
ac lin 1 1meg 1meg
let cgs_per_um = imag(i(vg)) / (2 * pi * 1e6) / 8
echo cgs_per_um = $&cgs_per_um
.endc
.end
