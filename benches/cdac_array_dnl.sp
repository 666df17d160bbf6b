cdac_dnl: group weights and top-plate capacitance of the extracted cdac_array, both sides

* Every bottom plate is driven by a source at its S0 level. Each source gets 1 V AC in turn;
* the top-plate responses go to cdac_dnl_ac.txt for cdac_dnl.py. Then all of them at once
* give the sum of the group weights, and a current into each top plate gives its whole
* capacitance; what the weights leave of it sits on fixed nodes.

.param comparator_input = 6f
.param route = 2.4f

vcm cm 0 {vdd/2}  $ top-plate common mode, as the divider sets it

* up array on top_n
vup_b9a up_b9a 0 dc {vref} ac 0
vup_b9b up_b9b 0 dc 0 ac 0
vup_b8a up_b8a 0 dc {vref} ac 0
vup_b8b up_b8b 0 dc 0 ac 0
vup_b7a up_b7a 0 dc {vref} ac 0
vup_b7b up_b7b 0 dc 0 ac 0
vup_b6a up_b6a 0 dc {vref} ac 0
vup_b6b up_b6b 0 dc 0 ac 0
vup_b5a up_b5a 0 dc {vref} ac 0
vup_b5b up_b5b 0 dc 0 ac 0
vup_b4a up_b4a 0 dc {vref} ac 0
vup_b4b up_b4b 0 dc 0 ac 0
vup_b3a up_b3a 0 dc {vref} ac 0
vup_b3b up_b3b 0 dc 0 ac 0
vup_b2a up_b2a 0 dc {vref} ac 0
vup_b2b up_b2b 0 dc 0 ac 0
vup_b1 up_b1 0 dc {vref} ac 0
vup_bx up_bx 0 dc {vref} ac 0
xup top_n up_b9a up_b9b up_b8a up_b8b up_b7a up_b7b up_b6a up_b6b up_b5a up_b5b up_b4a up_b4b up_b3a up_b3b up_b2a up_b2b up_b1 up_bx 0 cdac_array
cup_comparator top_n 0 {comparator_input}
cup_route top_n 0 {route}  $ estimated route to the comparator and switch, outside the array
rup_bias top_n cm 1e12  $ DC path only; 1e-8 of the top plate's admittance at 1 MHz
iup_inject 0 top_n dc 0 ac 0

* down array on top_p
vdown_b9a down_b9a 0 dc 0 ac 0
vdown_b9b down_b9b 0 dc {vref} ac 0
vdown_b8a down_b8a 0 dc 0 ac 0
vdown_b8b down_b8b 0 dc {vref} ac 0
vdown_b7a down_b7a 0 dc 0 ac 0
vdown_b7b down_b7b 0 dc {vref} ac 0
vdown_b6a down_b6a 0 dc 0 ac 0
vdown_b6b down_b6b 0 dc {vref} ac 0
vdown_b5a down_b5a 0 dc 0 ac 0
vdown_b5b down_b5b 0 dc {vref} ac 0
vdown_b4a down_b4a 0 dc 0 ac 0
vdown_b4b down_b4b 0 dc {vref} ac 0
vdown_b3a down_b3a 0 dc 0 ac 0
vdown_b3b down_b3b 0 dc {vref} ac 0
vdown_b2a down_b2a 0 dc 0 ac 0
vdown_b2b down_b2b 0 dc {vref} ac 0
vdown_b1 down_b1 0 dc {vref} ac 0
vdown_bx down_bx 0 dc {vref} ac 0
xdown top_p down_b9a down_b9b down_b8a down_b8b down_b7a down_b7b down_b6a down_b6b down_b5a down_b5b down_b4a down_b4b down_b3a down_b3b down_b2a down_b2b down_b1 down_bx 0 cdac_array
cdown_comparator top_p 0 {comparator_input}
cdown_route top_p 0 {route}  $ estimated route to the comparator and switch, outside the array
rdown_bias top_p cm 1e12  $ DC path only; 1e-8 of the top plate's admittance at 1 MHz
idown_inject 0 top_p dc 0 ac 0

.control
* A previous run's file would be appended to
shell rm -f cdac_dnl_ac.txt
set appendwrite
set wr_singlescale
set wr_vecnames
let index = 0
set first = ( vup_b9a vup_b9b vup_b8a vup_b8b vup_b7a vup_b7b vup_b6a vup_b6b vup_b5a vup_b5b vup_b4a vup_b4b vup_b3a vup_b3b vup_b2a vup_b2b vup_b1 vup_bx )
set second = ( vdown_b9a vdown_b9b vdown_b8a vdown_b8b vdown_b7a vdown_b7b vdown_b6a vdown_b6b vdown_b5a vdown_b5b vdown_b4a vdown_b4b vdown_b3a vdown_b3b vdown_b2a vdown_b2b vdown_b1 vdown_bx )
foreach source $first $second
  alter @{$source}[acmag] = 1
  ac lin 1 1meg 1meg
  let group = v(top_n) * 0 + index
  wrdata cdac_dnl_ac.txt group v(top_n) v(top_p)
  alter @{$source}[acmag] = 0
  let index = index + 1
end
echo groups_written = $&index

* all plates at once: the sum of the weights
foreach source $first $second
  alter @{$source}[acmag] = 1
end
ac lin 1 1meg 1meg
let weights_up = real(v(top_n))
let weights_down = real(v(top_p))
set weights = $curplot
foreach source $first $second
  alter @{$source}[acmag] = 0
end

* 1 A into each top plate, bottom plates held
alter @iup_inject[acmag] = 1
alter @idown_inject[acmag] = 1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let top_total_up_pf = -1e12 / (omega * imag(v(top_n)))
let top_total_down_pf = -1e12 / (omega * imag(v(top_p)))
let top_fixed_up_ff = 1e3 * top_total_up_pf * (1 - {$weights}.weights_up)
let top_fixed_down_ff = 1e3 * top_total_down_pf * (1 - {$weights}.weights_down)
let bench_ff = 1e15 * (@cup_comparator[capacitance] + @cup_route[capacitance])
let top_array_fixed_up_ff = top_fixed_up_ff - bench_ff
let top_array_fixed_down_ff = top_fixed_down_ff - bench_ff
print top_total_up_pf top_total_down_pf
print top_fixed_up_ff top_fixed_down_ff
print top_array_fixed_up_ff top_array_fixed_down_ff
rusage all
.endc
.end
