* M1 finger against the tables' finger
.lib cornerMOShv.lib mos_tt

* the tables' finger (two 4 um fingers) at their Vds, and M1 (two 1 um fingers) at the
* tables' Vds and at its own
XTABLE dt g 0 0 sg13_hv_nmos w=8u l=2u ng=2
XNARROW dn g 0 0 sg13_hv_nmos w=2u l=2u ng=2
XCELL dc g 0 0 sg13_hv_nmos w=2u l=2u ng=2
VG g 0 1.2
VT dt 0 1.65
VN dn 0 1.65
VC dc 0 3.2

.control
set num_threads=1
echo "temp_c vgs_v gm_table_us_per_um gm_narrow_us_per_um gm_cell_us_per_um narrow_over_table cell_over_narrow"
* -40 C
option temp=-40
foreach vgs 1.2 1.5 1.8
  alter VG dc = $vgs
  op
  let table = @n.xtable.nsg13_hv_nmos[gm] / 8 * 1e6
  let narrow = @n.xnarrow.nsg13_hv_nmos[gm] / 2 * 1e6
  let cell = @n.xcell.nsg13_hv_nmos[gm] / 2 * 1e6
  let width = narrow / table
  let drain = cell / narrow
  echo "-40 $vgs $&table $&narrow $&cell $&width $&drain"
end

* 27 C
option temp=27
foreach vgs 1.2 1.5 1.8
  alter VG dc = $vgs
  op
  let table = @n.xtable.nsg13_hv_nmos[gm] / 8 * 1e6
  let narrow = @n.xnarrow.nsg13_hv_nmos[gm] / 2 * 1e6
  let cell = @n.xcell.nsg13_hv_nmos[gm] / 2 * 1e6
  let width = narrow / table
  let drain = cell / narrow
  echo "27 $vgs $&table $&narrow $&cell $&width $&drain"
end

* 125 C
option temp=125
foreach vgs 1.2 1.5 1.8
  alter VG dc = $vgs
  op
  let table = @n.xtable.nsg13_hv_nmos[gm] / 8 * 1e6
  let narrow = @n.xnarrow.nsg13_hv_nmos[gm] / 2 * 1e6
  let cell = @n.xcell.nsg13_hv_nmos[gm] / 2 * 1e6
  let width = narrow / table
  let drain = cell / narrow
  echo "125 $vgs $&table $&narrow $&cell $&width $&drain"
end
.endc
.end
