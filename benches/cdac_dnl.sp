cdac_dnl: AC weight of every bottom-plate group of both arrays on its top plate

* Drivers parked at S0. Each 0 V source between a driver output and its bottom plate
* gets 1 V AC in turn; the top-plate responses go to cdac_dnl_ac.txt for cdac_dnl.py.

vvref vref 0 {vref}
vavdd avdd 0 {vdd}
vcm cm_source 0 0.9
vhigh high 0 {vdd}

* up array on top_n
rup_in0 0 up_in0 100
rup_in1 high up_in1 100
rup_in2 0 up_in2 100
rup_in3 high up_in3 100
rup_in4 0 up_in4 100
rup_in5 high up_in5 100
rup_in6 0 up_in6 100
rup_in7 high up_in7 100
rup_in8 0 up_in8 100
rup_in9 high up_in9 100
rup_in10 0 up_in10 100
rup_in11 high up_in11 100
rup_in12 0 up_in12 100
rup_in13 high up_in13 100
rup_in14 0 up_in14 100
rup_in15 high up_in15 100
rup_in16 high up_in16 100
rup_in17 0 up_in17 100
xup_driver up_in0 up_in1 up_in2 up_in3 up_in4 up_in5 up_in6 up_in7 up_in8 up_in9 up_in10 up_in11 up_in12 up_in13 up_in14 up_in15 up_in16 up_in17 up_b9a_drive up_b9b_drive up_b8a_drive up_b8b_drive up_b7a_drive up_b7b_drive up_b6a_drive up_b6b_drive up_b5a_drive up_b5b_drive up_b4a_drive up_b4b_drive up_b3a_drive up_b3b_drive up_b2a_drive up_b2b_drive up_b1_drive up_bx_drive vref 0 cdac_driver
vac_up_b9a up_b9a up_b9a_drive dc 0 ac 0
vac_up_b9b up_b9b up_b9b_drive dc 0 ac 0
vac_up_b8a up_b8a up_b8a_drive dc 0 ac 0
vac_up_b8b up_b8b up_b8b_drive dc 0 ac 0
vac_up_b7a up_b7a up_b7a_drive dc 0 ac 0
vac_up_b7b up_b7b up_b7b_drive dc 0 ac 0
vac_up_b6a up_b6a up_b6a_drive dc 0 ac 0
vac_up_b6b up_b6b up_b6b_drive dc 0 ac 0
vac_up_b5a up_b5a up_b5a_drive dc 0 ac 0
vac_up_b5b up_b5b up_b5b_drive dc 0 ac 0
vac_up_b4a up_b4a up_b4a_drive dc 0 ac 0
vac_up_b4b up_b4b up_b4b_drive dc 0 ac 0
vac_up_b3a up_b3a up_b3a_drive dc 0 ac 0
vac_up_b3b up_b3b up_b3b_drive dc 0 ac 0
vac_up_b2a up_b2a up_b2a_drive dc 0 ac 0
vac_up_b2b up_b2b up_b2b_drive dc 0 ac 0
vac_up_b1 up_b1 up_b1_drive dc 0 ac 0
vac_up_bx up_bx up_bx_drive dc 0 ac 0
xup_array top_n up_b9a up_b9b up_b8a up_b8b up_b7a up_b7b up_b6a up_b6b up_b5a up_b5b up_b4a up_b4b up_b3a up_b3b up_b2a up_b2b up_b1 up_bx 0 cdac_array
croute_up top_n 0 2.4f  $ route to the comparator and switches, outside the array
rsource_up cm_source up_input 1k
xswitch_up up_input top_n 0 avdd 0 boot_switch  $ in hold, the top plate's only DC path

* down array on top_p
rdown_in0 high down_in0 100
rdown_in1 0 down_in1 100
rdown_in2 high down_in2 100
rdown_in3 0 down_in3 100
rdown_in4 high down_in4 100
rdown_in5 0 down_in5 100
rdown_in6 high down_in6 100
rdown_in7 0 down_in7 100
rdown_in8 high down_in8 100
rdown_in9 0 down_in9 100
rdown_in10 high down_in10 100
rdown_in11 0 down_in11 100
rdown_in12 high down_in12 100
rdown_in13 0 down_in13 100
rdown_in14 high down_in14 100
rdown_in15 0 down_in15 100
rdown_in16 high down_in16 100
rdown_in17 0 down_in17 100
xdown_driver down_in0 down_in1 down_in2 down_in3 down_in4 down_in5 down_in6 down_in7 down_in8 down_in9 down_in10 down_in11 down_in12 down_in13 down_in14 down_in15 down_in16 down_in17 down_b9a_drive down_b9b_drive down_b8a_drive down_b8b_drive down_b7a_drive down_b7b_drive down_b6a_drive down_b6b_drive down_b5a_drive down_b5b_drive down_b4a_drive down_b4b_drive down_b3a_drive down_b3b_drive down_b2a_drive down_b2b_drive down_b1_drive down_bx_drive vref 0 cdac_driver
vac_down_b9a down_b9a down_b9a_drive dc 0 ac 0
vac_down_b9b down_b9b down_b9b_drive dc 0 ac 0
vac_down_b8a down_b8a down_b8a_drive dc 0 ac 0
vac_down_b8b down_b8b down_b8b_drive dc 0 ac 0
vac_down_b7a down_b7a down_b7a_drive dc 0 ac 0
vac_down_b7b down_b7b down_b7b_drive dc 0 ac 0
vac_down_b6a down_b6a down_b6a_drive dc 0 ac 0
vac_down_b6b down_b6b down_b6b_drive dc 0 ac 0
vac_down_b5a down_b5a down_b5a_drive dc 0 ac 0
vac_down_b5b down_b5b down_b5b_drive dc 0 ac 0
vac_down_b4a down_b4a down_b4a_drive dc 0 ac 0
vac_down_b4b down_b4b down_b4b_drive dc 0 ac 0
vac_down_b3a down_b3a down_b3a_drive dc 0 ac 0
vac_down_b3b down_b3b down_b3b_drive dc 0 ac 0
vac_down_b2a down_b2a down_b2a_drive dc 0 ac 0
vac_down_b2b down_b2b down_b2b_drive dc 0 ac 0
vac_down_b1 down_b1 down_b1_drive dc 0 ac 0
vac_down_bx down_bx down_bx_drive dc 0 ac 0
xdown_array top_p down_b9a down_b9b down_b8a down_b8b down_b7a down_b7b down_b6a down_b6b down_b5a down_b5b down_b4a down_b4b down_b3a down_b3b down_b2a down_b2b down_b1 down_bx 0 cdac_array
croute_down top_p 0 2.4f

* comparator in reset across both top plates, as in the macro
xcomparator top_p top_n avdd 0 0 decision avdd avdd 0 comparator
cdecision decision 0 2f
rsource_down cm_source down_input 1k
xswitch_down down_input top_p 0 avdd 0 boot_switch

.control
* A previous run's file would be appended to
shell rm -f cdac_dnl_ac.txt
set appendwrite
set wr_singlescale
set wr_vecnames
let index = 0
set first = ( vac_up_b9a vac_up_b9b vac_up_b8a vac_up_b8b vac_up_b7a vac_up_b7b vac_up_b6a vac_up_b6b vac_up_b5a vac_up_b5b vac_up_b4a vac_up_b4b vac_up_b3a vac_up_b3b vac_up_b2a vac_up_b2b vac_up_b1 vac_up_bx )
set second = ( vac_down_b9a vac_down_b9b vac_down_b8a vac_down_b8b vac_down_b7a vac_down_b7b vac_down_b6a vac_down_b6b vac_down_b5a vac_down_b5b vac_down_b4a vac_down_b4b vac_down_b3a vac_down_b3b vac_down_b2a vac_down_b2b vac_down_b1 vac_down_bx )
foreach source $first $second
  alter @{$source}[acmag] = 1
  ac lin 1 1k 1k
  let group = v(top_n) * 0 + index
  wrdata cdac_dnl_ac.txt group v(top_n) v(top_p)
  alter @{$source}[acmag] = 0
  let index = index + 1
end
echo groups_written = $&index
rusage all
.endc
.end
