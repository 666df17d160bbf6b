top_plate: capacitance of one top plate to fixed nodes, block by block

* The up array sits at S0 with its bottom plates on DC sources, the sampling switch in hold
* and the comparator in reset, each joined to the top plate through a 0 V source. A 1 V AC
* source on the top plate gives each block's charge current; the array's own part is what
* its top takes less what its bottom plates return. The route outside the blocks is the
* macro's estimate (sar_analog).

.param route = 2.4f
.csparam route_c = {route}

vavdd avdd 0 {vdd}
vcm cm 0 {vdd/2}
vtop top 0 dc {vdd/2} ac 1

* up array at S0: the a halves on VREF, the b halves on ground, b1 and bx on VREF
vb9a b9a 0 {vref}
vb9b b9b 0 0
vb8a b8a 0 {vref}
vb8b b8b 0 0
vb7a b7a 0 {vref}
vb7b b7b 0 0
vb6a b6a 0 {vref}
vb6b b6b 0 0
vb5a b5a 0 {vref}
vb5b b5b 0 0
vb4a b4a 0 {vref}
vb4b b4b 0 0
vb3a b3a 0 {vref}
vb3b b3b 0 0
vb2a b2a 0 {vref}
vb2b b2b 0 0
vb1 b1 0 {vref}
vbx bx 0 {vref}
varray top array_top 0
xarray array_top b9a b9b b8a b8b b7a b7b b6a b6b b5a b5b b4a b4b b3a b3b b2a b2b b1 bx 0 cdac_array

* sampling switch in hold, input at the common mode
vswitch top switch_out 0
rsource cm switch_in 1k
xswitch switch_in switch_out 0 avdd 0 boot_switch

* comparator in reset, the other input at the common mode
vcomparator top comparator_in 0
xcomparator comparator_in cm avdd 0 0 decision avdd avdd 0 comparator
cdecision decision 0 2f

croute top 0 {route}  $ route estimate

.control
op
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let bottom = i(vb9a) + i(vb9b) + i(vb8a) + i(vb8b) + i(vb7a) + i(vb7b) + i(vb6a) + i(vb6b) + i(vb5a) + i(vb5b) + i(vb4a) + i(vb4b) + i(vb3a) + i(vb3b) + i(vb2a) + i(vb2b) + i(vb1) + i(vbx)
let array_ff = 1e15 * imag(i(varray) - bottom) / omega
let plates_pf = 1e12 * imag(bottom) / omega
let switch_ff = 1e15 * imag(i(vswitch)) / omega
let comparator_ff = 1e15 * imag(i(vcomparator)) / omega
let route_ff = 1e15 * route_c
let total_ff = array_ff + switch_ff + comparator_ff + route_ff
echo "plates_pf = $&plates_pf"
echo "array_ff = $&array_ff"
echo "switch_ff = $&switch_ff"
echo "comparator_ff = $&comparator_ff"
echo "route_ff = $&route_ff"
echo "total_ff = $&total_ff"
rusage all
.endc
.end
