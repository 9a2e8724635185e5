input offset of diffpair_hv_nmos_w2_l1_u2
* both drains are held at one voltage, so the offset is the drain current difference at zero input over gm

vsup vdd 0 {vdd}
vcm cm 0 1.5
vin ga cm 0
vda da 0 2.5
vdb db 0 2.5
itail s 0 20u
xdut da db ga cm s 0 diffpair_hv_nmos_w2_l1_u2
.control
set num_threads=1
* one sweep of three points keeps one mismatch draw for the offset and the slope
dc vin -0.001 0.001 0.001
let difference = i(vda) - i(vdb)
let slope = (difference[2] - difference[0]) / 0.002
let offset = -1000 * difference[1] / slope
let ratio = abs(slope) / (abs(i(vda)[1] + i(vdb)[1]) / 2)
echo "vos_mv = $&offset"
echo "gm_over_id = $&ratio"
.endc
.end
