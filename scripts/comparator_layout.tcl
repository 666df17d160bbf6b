# comparator layout: kit device generators wired in straight lines

set layout_name comparator
source scripts/layout_common.tcl

set out_dir [expr {[info exists env(COMPARATOR_OUT)] ? $env(COMPARATOR_OUT) : "build/layout/comparator"}]

# Floorplan, bottom to top, mirrored about x = 0 (the p side on the left):
#   R0      vss rail
#   row A   tail limiter and tail switch
#   ring    input pair as a cross-quad with dummies, integration capacitors outside it
#   R1      vss rail, the top side of the ring
#   row D   latch NMOS and reset switches
#   row E   latch PMOS, second-stage inputs, precharge (n-well on supply)
#   Rs      supply rail, n-tap
#   row F   clock gate, SR latch and output PMOS (output pair in an n-well on avdd)
#   row G   the same NMOS
#   Rtop    vss rail
# Devices sit in rows; each terminal has a met1 stub to a met2 track in the channel beside
# its row, and met3 verticals join the channels.

# generator cell: origin shift from the diffusion centre, gate contact gap from its edge
set origin_shift(n) 0.155
set origin_shift(p) 0.18
set gate_gap(n) 0.16
set gate_gap(p) 0.205
set gate_pad_height 0.23
set stripe_offset 0.145
set line 0.23

# quad: finger pitch and ring side
set finger 0.65
set ring_x 2.9
set cap_x 4.6

# met3 verticals
set x_input 1.3
set x_output 2.4
set x_first 4.9
set x_eval 5.6
set x_supply -6.3
set x_vss 7.8
set x_enable_b -8.4
set x_q 1.2
set x_decision 4.8

# rows and tracks (y)
set y_r0 0.3
set y_tail_track 0.95
set y_a 1.46
set y_eval_low 2.5
set y_ring 3.0
set y_b 4.79
set y_tail_low 6.15
set y_first_p 6.65
set y_first_n 7.15
set y_tail_high 7.65
set y_c 8.95
set y_inn_top 10.725
set y_r1 11.25
set y_latch_out 11.8
set y_d 12.31
set y_shield_low 13.3
set y_outp_cross 13.8
set y_outn_cross 14.3
set y_shield_high 14.8
set y_first_gate 15.3
set y_e_bottom 16.12
set y_first_drain 17.3
set y_latch_drain 17.8
set y_rs 18.35
set y_eval_b_low 18.9
set y_logic_low 19.4
set y_f_bottom 19.65
set y_gate_a 21.2
set y_gate_b 21.7
set y_gate_c 22.2
set y_g_bottom 22.6
set y_logic_high 23.35
set y_eval_b_high 23.85
set y_top 24.4

set left_edge -8.8
set right_edge 8.5

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# via1 on a vertical met1 line (v) or on a gate contact (h)
proc via1 {x y {direction v}} {
    if {$direction eq "v"} {
        centred metal1 $x $y 0.26 0.32
    } else {
        centred metal1 $x $y 0.32 0.26
    }
    centred metal2 $x $y 0.32 0.32
    centred via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    centred metal2 $x $y 0.37 0.3
    centred metal3 $x $y 0.34 0.34
    centred via2 $x $y 0.28 0.28
}

# met1 up to met3 at one point
proc stack {x y} {
    centred metal1 $x $y 0.32 0.32
    centred metal2 $x $y 0.37 0.37
    centred via1 $x $y 0.26 0.26
    via2 $x $y
}

# met2 track through a list of x, with room for the end vias
proc track {y args} {
    set low [tcl::mathfunc::min {*}$args]
    set high [tcl::mathfunc::max {*}$args]
    rect metal2 [expr {$low - 0.2}] [expr {$y - 0.15}] [expr {$high + 0.2}] [expr {$y + 0.15}]
}

proc vertical {x y1 y2} {
    rect metal3 [expr {$x - 0.17}] [expr {min($y1, $y2) - 0.17}] [expr {$x + 0.17}] [expr {max($y1, $y2) + 0.17}]
}

proc hline {y x1 x2 {height 0.26}} {
    rect metal1 $x1 [expr {$y - $height / 2.0}] $x2 [expr {$y + $height / 2.0}]
}

proc vline {x y1 y2} {
    rect metal1 [expr {$x - $::line / 2.0}] $y1 [expr {$x + $::line / 2.0}] $y2
}

# Devices. Each generator variant is made once in a scratch cell and placed with getcell,
# so that its origin lands where the floorplan wants the diffusion.
proc variant {type w l gate} {
    global variants
    set key "$type/$w/$l/$gate"
    if {[info exists variants($key)]} { return $variants($key) }
    set before [cellname list allcells]
    load comparator_scratch -silent
    box values 0 0 0 0
    set top [expr {$gate eq "top" ? 1 : 0}]
    magic::gencell sky130::sky130_fd_pr__$type scratch_[array size variants] \
        w $w l $l nf 1 guard 0 topc $top botc [expr {1 - $top}]
    set made {}
    foreach cell [cellname list allcells] {
        if {[lsearch -exact $before $cell] < 0 && $cell ne "comparator_scratch"} { lappend made $cell }
    }
    if {[llength $made] != 1} { fail "generator made [llength $made] cells for $key" }
    set variants($key) [lindex $made 0]
    return $variants($key)
}

proc device {name type w l x y gate} {
    global dev origin_shift gate_gap gate_pad_height stripe_offset
    set kind [string index $type 0]
    set def [variant $type $w $l $gate]
    load comparator
    set shift [expr {$gate eq "top" ? $origin_shift($kind) : -$origin_shift($kind)}]
    box values 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um [expr {$y + $shift}]]
    catch {identify $name}
    set dev($name,x) $x
    set dev($name,w) $w
    set dev($name,l) $l
    set dev($name,kind) $kind
    set dev($name,left) [expr {$x - ($l / 2.0 + $stripe_offset)}]
    set dev($name,right) [expr {$x + ($l / 2.0 + $stripe_offset)}]
    set dev($name,bottom) [expr {$y - $w / 2.0}]
    set dev($name,top) [expr {$y + $w / 2.0}]
    set reach [expr {$w / 2.0 + $gate_gap($kind) + $gate_pad_height / 2.0}]
    set dev($name,gate) [expr {$gate eq "top" ? $y + $reach : $y - $reach}]
}

# centre of a diffusion whose bottom edge is given
proc above {edge w} { return [expr {$edge + $w / 2.0}] }

proc stripe {name side} { return $::dev($name,$side) }

# met1 from a source or drain stripe to a height
proc stub {name side y} {
    global dev
    set x $dev($name,$side)
    set middle [expr {($dev($name,bottom) + $dev($name,top)) / 2.0}]
    vline $x [expr {min($y, $middle)}] [expr {max($y, $middle)}]
}

# stub ending in a via1 on a track
proc drop {name side y} {
    stub $name $side $y
    via1 [stripe $name $side] $y
}

# gate lines as wide as the contact, so a via pad beside the contact leaves no notch
proc gate_line {x y1 y2} {
    rect metal1 [expr {$x - 0.145}] [expr {min($y1, $y2)}] [expr {$x + 0.145}] [expr {max($y1, $y2)}]
}

proc gate_stub {name y} {
    global dev
    gate_line $dev($name,x) $y $dev($name,gate)
    via1 $dev($name,x) $y
}

# gate contacts of two devices in one column
proc join_gates {lower upper} {
    global dev
    gate_line $dev($lower,x) $dev($lower,gate) $dev($upper,gate)
}

# met1 bar between two stripes in a row
proc bar {a side_a b side_b} {
    global dev
    set y [expr {(max($dev($a,bottom), $dev($b,bottom)) + min($dev($a,top), $dev($b,top))) / 2.0}]
    set xa [stripe $a $side_a]
    set xb [stripe $b $side_b]
    hline $y [expr {min($xa, $xb) - $::line / 2.0}] [expr {max($xa, $xb) + $::line / 2.0}]
}

# Taps are collected and painted in layer order, so the contacts of crossing strips survive.
set taps {}
proc tap {kind x1 y1 x2 y2} { lappend ::taps [list $kind $x1 $y1 $x2 $y2] }

proc paint_taps {} {
    foreach phase {diffusion contact li mcon metal1} {
        foreach strip $::taps {
            lassign $strip kind x1 y1 x2 y2
            set horizontal [expr {($x2 - $x1) >= ($y2 - $y1)}]
            set xc [expr {($x1 + $x2) / 2.0}]
            set yc [expr {($y1 + $y2) / 2.0}]
            # a strip is 0.17 wide; the contact stops 0.12 (mcon 0.2) short of its ends,
            # and a side strip stops its contact short of the crossing strips
            set inset [expr {$phase eq "mcon" ? 0.2 : 0.12}]
            if {!$horizontal && $phase ne "diffusion" && $phase ne "metal1"} { set inset [expr {$inset + 0.3}] }
            if {$horizontal} {
                set x1 [expr {$x1 - 0.085}]
                set x2 [expr {$x2 + 0.085}]
                set box [list $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]]
                set inner [list [expr {$x1 + $inset}] [expr {$yc - 0.085}] [expr {$x2 - $inset}] [expr {$yc + 0.085}]]
                set rail [list $x1 [expr {$yc - 0.2}] $x2 [expr {$yc + 0.2}]]
            } else {
                set y1 [expr {$y1 - 0.085}]
                set y2 [expr {$y2 + 0.085}]
                set box [list [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2]
                set inner [list [expr {$xc - 0.085}] [expr {$y1 + $inset}] [expr {$xc + 0.085}] [expr {$y2 - $inset}]]
                set rail [list [expr {$xc - 0.2}] $y1 [expr {$xc + 0.2}] $y2]
            }
            switch $phase {
                diffusion { rect [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}] {*}$box }
                contact { rect [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}] {*}$inner }
                li { rect locali {*}[expr {$horizontal ? $box : $inner}] }
                mcon { rect viali {*}$inner }
                metal1 { rect metal1 {*}$rail }
            }
        }
    }
}

proc draw {} {
    global dev finger ring_x cap_x
    global x_input x_output x_first x_eval x_supply x_vss x_enable_b x_q x_decision
    global y_r0 y_tail_track y_a y_eval_low y_ring y_b y_tail_low y_first_p y_first_n y_tail_high
    global y_c y_inn_top y_r1 y_latch_out y_d y_shield_low y_outp_cross y_outn_cross y_shield_high y_first_gate y_e_bottom
    global y_first_drain y_latch_drain y_rs y_eval_b_low y_logic_low y_f_bottom
    global y_gate_a y_gate_b y_gate_c y_g_bottom y_logic_high y_eval_b_high y_top
    global left_edge right_edge

    set nfet nfet_01v8
    set pfet pfet_01v8
    set hvt pfet_01v8_hvt

    # ---- row A: limiter and tail switch
    device xlimit $nfet 0.42 15 -0.6 $y_a top
    device xtail $nfet 0.42 0.15 7.9 $y_a top
    stub xlimit left $y_r0
    bar xlimit right xtail left
    drop xtail right $y_tail_track
    track $y_tail_track 0 [stripe xtail right]
    via2 0 $y_tail_track
    gate_stub xtail $y_eval_low
    track $y_eval_low -$x_eval $x_eval $dev(xtail,x)
    via2 -$x_eval $y_eval_low
    via2 $x_eval $y_eval_low
    # limiter gate on supply
    stack $x_supply $dev(xlimit,gate)

    # ---- input pair: cross-quad, two rows of dummy A B dummy inside one ring
    # row B: xin_p left, xin_n right, gates below; row C: crossed, gates above
    set yb $y_b
    set yc $y_c
    device xin_p_lower $nfet 2 0.25 -$finger $yb bottom
    device xin_n_lower $nfet 2 0.25 $finger $yb bottom
    device xin_n_upper $nfet 2 0.25 -$finger $yc top
    device xin_p_upper $nfet 2 0.25 $finger $yc top
    foreach {name x y gate} [list xdummy_lower_left [expr {-3 * $finger}] $yb bottom \
            xdummy_lower_right [expr {3 * $finger}] $yb bottom \
            xdummy_upper_left [expr {-3 * $finger}] $yc top \
            xdummy_upper_right [expr {3 * $finger}] $yc top] {
        device $name $nfet 2 0.25 $x $y $gate
    }

    # drains on the outer stripes below, on the inner stripes above; sources to the tail tracks
    drop xin_p_lower left $y_first_p
    drop xin_n_lower right $y_first_n
    drop xin_p_lower right $y_tail_low
    drop xin_n_lower left $y_tail_low
    drop xin_n_upper right $y_first_n
    drop xin_p_upper left $y_first_p
    drop xin_n_upper left $y_tail_high
    drop xin_p_upper right $y_tail_high
    track $y_tail_low [stripe xin_n_lower left] [stripe xin_p_lower right]
    track $y_tail_high [stripe xin_n_upper left] [stripe xin_p_upper right]
    via2 0 $y_tail_low
    via2 0 $y_tail_high
    vertical 0 $y_tail_track $y_tail_high

    # gates: inp and inn below at one height, crossed above
    via1 -$finger $dev(xin_p_lower,gate) h
    via1 $finger $dev(xin_n_lower,gate) h
    track $dev(xin_p_lower,gate) -$finger -$x_input
    track $dev(xin_n_lower,gate) $finger $x_input
    via1 $finger $dev(xin_p_upper,gate) h
    track $dev(xin_p_upper,gate) $finger -$x_input
    gate_stub xin_n_upper $y_inn_top
    track $y_inn_top -$finger $x_input
    foreach {side sign top} [list p -1 $dev(xin_p_upper,gate) n 1 $y_inn_top] {
        set x [expr {$sign * $x_input}]
        via2 $x $dev(xin_p_lower,gate)
        via2 $x $top
        vertical $x $dev(xin_p_lower,gate) $top
    }

    # dummies: gate, drain and source tied to the ring in met1
    foreach name {xdummy_lower_left xdummy_lower_right xdummy_upper_left xdummy_upper_right} {
        set inner [expr {$dev($name,x) < 0 ? "right" : "left"}]
        set x1 [expr {[stripe $name $inner] + ($dev($name,x) < 0 ? 0.115 : -0.115)}]
        set x2 [expr {$dev($name,x) < 0 ? -$ring_x : $ring_x}]
        set y1 [expr {min($dev($name,bottom), $dev($name,gate) - 0.115)}]
        set y2 [expr {max($dev($name,top), $dev($name,gate) + 0.115)}]
        rect metal1 $x1 $y1 $x2 $y2
    }

    # ring and integration capacitors, gates on the first-stage tracks
    tap p -$ring_x $y_ring $ring_x $y_ring
    tap p -$ring_x $y_ring -$ring_x $y_r1
    tap p $ring_x $y_ring $ring_x $y_r1
    foreach {name sign y_first} [list xcap_p -1 $y_first_p xcap_n 1 $y_first_n] {
        set y [above [expr {$y_first + 0.275}] 2]
        device $name $nfet 2 2 [expr {$sign * $cap_x}] $y bottom
        set outer [expr {$sign < 0 ? "left" : "right"}]
        set inner [expr {$sign < 0 ? "right" : "left"}]
        vline [stripe $name left] $y [expr {$dev($name,top) + 0.3}]
        vline [stripe $name right] $y [expr {$dev($name,top) + 0.3}]
        hline [expr {$dev($name,top) + 0.15}] [expr {[stripe $name $outer] + $sign * 0.115}] [expr {$sign * $ring_x}] 0.3
    }
    # the first-stage tracks leave the ring to the capacitors and the verticals
    track $y_first_p -$x_first [stripe xin_p_lower left] [stripe xin_p_upper left]
    track $y_first_n $x_first [stripe xin_n_lower right] [stripe xin_n_upper right]
    via1 [expr {-$cap_x + 0.4}] $y_first_p h
    via1 [expr {$cap_x - 0.4}] $y_first_n h

    # ---- row D: latch NMOS (gates cross-coupled) and reset switches
    set yd $y_d
    device xlatch_np $nfet 0.42 0.15 -0.6 $yd top
    device xlatch_nn $nfet 0.42 0.15 0.6 $yd top
    device xlatch_rp $nfet 0.42 0.15 -1.8 $yd top
    device xlatch_rn $nfet 0.42 0.15 1.8 $yd top

    # ---- row E: latch PMOS, second-stage inputs, precharge; diffusion bottoms aligned
    device xlatch_pp $pfet 0.84 0.15 -0.6 [above $y_e_bottom 0.84] bottom
    device xlatch_pn $pfet 0.84 0.15 0.6 [above $y_e_bottom 0.84] bottom
    device xlatch_ip $hvt 0.84 0.15 -1.8 [above $y_e_bottom 0.84] bottom
    device xlatch_in $hvt 0.84 0.15 1.8 [above $y_e_bottom 0.84] bottom
    device xpre_p $pfet 0.42 0.15 -3.0 [above $y_e_bottom 0.42] bottom
    device xpre_n $pfet 0.42 0.15 3.0 [above $y_e_bottom 0.42] bottom

    foreach {side sign} {p -1 n 1} {
        set outer [expr {$sign < 0 ? "left" : "right"}]
        set inner [expr {$sign < 0 ? "right" : "left"}]
        # row D: sources to R1, drains to the latch output track
        stub xlatch_n$side $outer $y_r1
        stub xlatch_r$side $outer $y_r1
        drop xlatch_n$side $inner $y_latch_out
        drop xlatch_r$side $inner $y_latch_out
        track $y_latch_out [stripe xlatch_n$side $inner] [stripe xlatch_r$side $inner] [expr {$sign * $x_output}]
        via2 [expr {$sign * $x_output}] $y_latch_out
        # reset gates on eval_b, latch gates joined to the PMOS above
        via1 $dev(xlatch_r$side,x) $dev(xlatch_r$side,gate) h
        join_gates xlatch_n$side xlatch_p$side
        # row E: sources to Rs, latch node in a bar, drains up
        stub xlatch_i$side $outer $y_rs
        stub xpre_$side $outer $y_rs
        bar xlatch_i$side $inner xlatch_p$side $outer
        drop xlatch_p$side $inner $y_latch_drain
        track $y_latch_drain [stripe xlatch_p$side $inner] [expr {$sign * $x_output}]
        via2 [expr {$sign * $x_output}] $y_latch_drain
        drop xpre_$side $inner $y_first_drain
        track $y_first_drain [stripe xpre_$side $inner] [expr {$sign * $x_first}]
        via2 [expr {$sign * $x_first}] $y_first_drain
        # second-stage input gates on fp, fn
        gate_stub xlatch_i$side $y_first_gate
        track $y_first_gate $dev(xlatch_i$side,x) [expr {$sign * $x_first}]
        via2 [expr {$sign * $x_first}] $y_first_gate
        # precharge gates on eval
        via1 $dev(xpre_$side,x) $dev(xpre_$side,gate) h
        # first-stage verticals from the pair to the precharge drains
        set y_pair [expr {$sign < 0 ? $y_first_p : $y_first_n}]
        via2 [expr {$sign * $x_first}] $y_pair
        vertical [expr {$sign * $x_first}] $y_pair $y_first_drain
    }
    track $dev(xlatch_rp,gate) $dev(xlatch_rp,x) $dev(xlatch_rn,x)
    via2 0 $dev(xlatch_rp,gate)
    set y_eval_high $dev(xpre_p,gate)
    track $y_eval_high -$x_eval $x_eval
    via2 -$x_eval $y_eval_high
    via2 $x_eval $y_eval_high
    # the right one goes on past the fn vertical, as the left one does past fp
    vertical $x_eval $y_eval_low [expr {$y_first_drain + 0.5}]
    # Latch cross-coupling: outp to the gates at +0.6, outn to the gates at -0.6. The two
    # crossing tracks lie between vss shields, so each sees the other and a shield, and
    # neither sees eval or eval_b; unshielded, the clocks kicked the latch outputs apart
    # at the firing edge by more than a 0.25 LSB input.
    # shields reach past both first-stage verticals, so fp and fn see them alike
    foreach y [list $y_shield_low $y_shield_high] {
        track $y -$x_vss $x_vss
        via2 $x_vss $y
    }
    track $y_outp_cross -$x_output $dev(xlatch_nn,x)
    via1 $dev(xlatch_nn,x) $y_outp_cross
    via2 -$x_output $y_outp_cross
    track $y_outn_cross $dev(xlatch_np,x) $x_output
    via1 $dev(xlatch_np,x) $y_outn_cross
    via2 $x_output $y_outn_cross

    # ---- rows F and G: clock gate, SR latch, output NOR
    set yf $y_f_bottom
    set yg $y_g_bottom
    foreach {column x ptype pw nname pname} [list \
            en -7.2 $hvt 0.42 xgate_en_n xgate_en_p \
            nor_e -6.0 $hvt 0.84 xgate_nor_ne xgate_nor_pe \
            nor_c -4.8 $hvt 0.84 xgate_nor_nc xgate_nor_pc \
            inv -3.6 $hvt 0.42 xgate_inv_n xgate_inv_p \
            rst_a -1.8 $hvt 0.84 xsr_rst_na xsr_rst_pa \
            rst_b -0.6 $hvt 0.84 xsr_rst_nb xsr_rst_pb \
            set_b 0.6 $hvt 0.84 xsr_set_nb xsr_set_pb \
            set_a 1.8 $hvt 0.84 xsr_set_na xsr_set_pa \
            out_q 5.6 $hvt 0.84 xout_nq xout_pb \
            out_d 6.8 $hvt 0.84 xout_nd xout_pa] {
        device $pname $ptype $pw 0.15 $x [above $yf $pw] top
        device $nname $nfet 0.42 0.15 $x [above $yg 0.42] bottom
        join_gates $pname $nname
    }

    # PMOS: sources down to Rs (avdd rail for the output pair), series nodes in bars
    stub xgate_en_p right $y_rs
    stub xgate_nor_pe left $y_rs
    bar xgate_nor_pe right xgate_nor_pc left
    stub xgate_inv_p left $y_rs
    stub xsr_rst_pa left $y_rs
    bar xsr_rst_pa right xsr_rst_pb left
    stub xsr_set_pa right $y_rs
    bar xsr_set_pb right xsr_set_pa left
    stub xout_pa right $y_rs
    bar xout_pb right xout_pa left
    # NMOS: sources up to Rtop
    stub xgate_en_n right $y_top
    stub xgate_nor_ne left $y_top
    stub xgate_nor_nc right $y_top
    stub xgate_inv_n left $y_top
    stub xsr_rst_na left $y_top
    stub xsr_rst_nb right $y_top
    stub xsr_set_nb left $y_top
    stub xsr_set_na right $y_top
    stub xout_nq right $y_top
    stub xout_nd right $y_top

    # en_b
    drop xgate_en_p left $y_logic_low
    drop xgate_en_n left $y_logic_high
    track $y_logic_low $x_enable_b [stripe xgate_en_p left]
    track $y_logic_high $x_enable_b [stripe xgate_en_n left]
    track $y_gate_a $x_enable_b $dev(xgate_nor_pe,x)
    via1 $dev(xgate_nor_pe,x) $y_gate_a
    foreach y [list $y_logic_low $y_gate_a $y_logic_high] { via2 $x_enable_b $y }
    vertical $x_enable_b $y_logic_low $y_logic_high
    # eval
    drop xgate_nor_pc right $y_logic_low
    drop xgate_nor_nc left $y_logic_high
    drop xgate_nor_ne right $y_logic_high
    track $y_logic_low -$x_eval [stripe xgate_nor_pc right]
    track $y_logic_high -$x_eval [stripe xgate_nor_nc left]
    track $y_gate_b -$x_eval $dev(xgate_inv_p,x)
    via1 $dev(xgate_inv_p,x) $y_gate_b
    foreach y [list $y_logic_low $y_gate_b $y_logic_high] { via2 -$x_eval $y }
    vertical -$x_eval $y_eval_low $y_logic_high
    # eval_b
    drop xgate_inv_p right $y_eval_b_low
    drop xgate_inv_n right $y_eval_b_high
    track $y_eval_b_low [stripe xgate_inv_p right] 0
    track $y_eval_b_high [stripe xgate_inv_n right] 0
    via2 0 $y_eval_b_low
    via2 0 $y_eval_b_high
    vertical 0 $dev(xlatch_rp,gate) $y_eval_b_high
    # outp and outn to the SR latch gates
    track $y_gate_a -$x_output $dev(xsr_rst_pa,x)
    track $y_gate_a $x_output $dev(xsr_set_pa,x)
    via1 $dev(xsr_rst_pa,x) $y_gate_a
    via1 $dev(xsr_set_pa,x) $y_gate_a
    foreach sign {-1 1} {
        via2 [expr {$sign * $x_output}] $y_gate_a
        vertical [expr {$sign * $x_output}] $y_latch_out $y_gate_a
    }
    # q
    drop xsr_set_pb left $y_logic_low
    drop xsr_set_nb right $y_logic_high
    drop xsr_set_na left $y_logic_high
    track $y_logic_low [stripe xsr_set_pb left] $x_q
    track $y_logic_high [stripe xsr_set_nb right] [stripe xsr_set_na left] $x_q
    track $y_gate_b $x_q $dev(xsr_rst_pb,x)
    via1 $dev(xsr_rst_pb,x) $y_gate_b
    foreach y [list $y_logic_low $y_gate_b $y_logic_high] { via2 $x_q $y }
    vertical $x_q $y_logic_low $y_logic_high
    # q_b
    drop xsr_rst_pb right $y_logic_low
    drop xsr_rst_nb left $y_logic_high
    drop xsr_rst_na right $y_logic_high
    track $y_logic_low [stripe xsr_rst_pb right] -$x_q
    track $y_logic_high [stripe xsr_rst_nb left] [stripe xsr_rst_na right] -$x_q
    track $y_gate_c -$x_q $dev(xsr_set_pb,x) $dev(xout_pb,x)
    via1 $dev(xsr_set_pb,x) $y_gate_c
    via1 $dev(xout_pb,x) $y_gate_c
    foreach y [list $y_logic_low $y_gate_c $y_logic_high] { via2 -$x_q $y }
    vertical -$x_q $y_logic_low $y_logic_high
    # decision
    drop xout_pb left $y_logic_low
    drop xout_nq left $y_logic_high
    drop xout_nd left $y_logic_high
    track $y_logic_low $x_decision [stripe xout_pb left]
    track $y_logic_high $x_decision [stripe xout_nd left]
    foreach y [list $y_logic_low $y_logic_high] { via2 $x_decision $y }
    vertical $x_decision $y_logic_low $y_logic_high
    # clk, comp_en and pd from met3 pads on the gate columns, labelled clear of the via
    foreach name {xgate_en_p xgate_nor_pc xout_pa} {
        stack $dev($name,x) $y_gate_c
        vertical $dev($name,x) $y_gate_c [expr {$y_gate_c + 0.5}]
    }

    # ---- rails, ring top and wells
    tap p $left_edge $y_r0 $right_edge $y_r0
    tap p $left_edge $y_r1 $right_edge $y_r1
    tap p $left_edge $y_top $right_edge $y_top
    tap n $left_edge $y_rs 3.3 $y_rs
    tap n 5.2 $y_rs 7.4 $y_rs
    paint_taps
    set well_low [expr {$y_e_bottom - 0.5}]
    set well_high [expr {$y_f_bottom + 0.84 + 0.5}]
    rect nwell [expr {$left_edge - 0.3}] $well_low 3.6 $well_high
    rect nwell 4.9 [expr {$y_rs - 0.3}] 7.7 $well_high

    # supply, vss and avdd verticals
    stack $x_supply $y_rs
    vertical $x_supply $dev(xlimit,gate) $y_rs
    foreach y [list $y_r0 $y_r1 $y_top] { stack $x_vss $y }
    vertical $x_vss $y_r0 $y_top
    stack 6.2 $y_rs
    vertical 6.2 $y_rs [expr {$y_rs + 0.5}]

    # ports, in the schematic's order
    set index 0
    port_label inp metal3 -$x_input $y_b [incr index]
    port_label inn metal3 $x_input $y_b [incr index]
    set above_via [expr {$y_gate_c + 0.5}]
    port_label clk metal3 $dev(xgate_nor_pc,x) $above_via [incr index]
    port_label comp_en metal3 $dev(xgate_en_p,x) $above_via [incr index]
    port_label pd metal3 $dev(xout_pa,x) $above_via [incr index]
    port_label decision metal3 $x_decision $y_gate_a [incr index]
    port_label supply metal3 $x_supply 10.0 [incr index]
    port_label avdd metal3 6.2 [expr {$y_rs + 0.5}] [incr index]
    port_label vss metal3 $x_vss 10.0 [incr index]

    # inner nets that benches probe
    net_label fp metal3 -$x_first 10.0
    net_label fn metal3 $x_first 10.0
    net_label outp metal3 -$x_output 15.0
    net_label outn metal3 $x_output 15.0
    net_label eval metal3 $x_eval 10.0
    net_label eval_b metal3 0 15.0
    net_label q metal3 $x_q $y_gate_a
    net_label q_b metal3 -$x_q $y_gate_a
    net_label tail metal3 0 3.0
}

if {[catch {
    file mkdir $out_dir
    cd $out_dir
    file delete -force ../comparator.gds {*}[glob -nocomplain *.mag]
    drc off
    load comparator -silent
    draw
    load comparator
    cellname delete comparator_scratch

    write_layout
} message]} {
    fail $message
}
puts "comparator_layout: wrote [file join [file dirname $out_dir] comparator.gds]"
quit -noprompt
