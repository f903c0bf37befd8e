hv PMOS drain current

VS s 0 3.3
VG g 0 {vg}
VD d 0 0
XP d g s PMOS_ONLY

.control
op
let id_ua = 1e6 * abs(i(vd))
echo "id_ua = $&id_ua"
.endc

.end
