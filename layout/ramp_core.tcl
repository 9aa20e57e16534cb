# all places in um
set out build/layout
file mkdir $out/cells
addpath $out/cells

# sizes from cells/ramp_core.sch
set cap_w 10.0
set cap_l 10.0
set bits 7
set swn_w 4.0
set swp_w 1.0
set sw_l 0.15
set swp_l 0.35
# fingers of 2 to 16 um where the width allows; pfet fingers of 1 um break the spacing of metal 1
set swn_nf_max 16
set swp_nf_max 8
set sw_wf_min 2.0
# charge mirror: equal units (W, L, fingers), each on its own source resistor
set unit_w 20.0
set unit_l 10.0
set unit_nf 2
set unit_rl 170.0
set unit_rseg 9
set units {M8 2 MSX 22 MSY 22 MPD 53}
set unit_drain {M8 IREF MSX CX MSY CY MPD PD}
set unit_gate {M8 GL MSX PG MSY PG MPD PD}
set unit_cols 16
# replica sources, rail filter, gate line
# MSD, MSC (W, L, fingers) and their source resistors (W, L)
set msd {232.0 10.0 2}
set msc {242.0 10.0 2}
set rsd {5.73 146.9}
set rsc {5.73 141.2}
set rdc_w 6.0
set rdc_l 3.5
set cdc_w 40.0
set cdc_l 8.0
set cdc_m 76
set cdc_nf 16
set cpf_w 40.0
set cpf_l 10.0
set cpf_m 6
set rf1_l 42.0
set rf2_l 10.0
set byp_w 4.0
set mls_w 20.0
set mls_l 1.0
set mln_w 16.0
set mln_l 2.0
set cir_w 27.0
# pair and replica: W, L, fingers
lassign {37.5 0.25 2} pair_w pair_l pair_nf
set m3d {9.4 0.25 1}
set m3b {37.5 0.25 2}
set m3c {9.4 0.25 1}
# cascodes: MKX and MKY, MKD and MKC; their bias MKB, MKN, CKC and RCB
set mkx {80.0 0.5 8}
set mkd {40.0 0.5 4}
set mkb {12.0 0.5 1}
set mkn {4.0 2.0 1}
set ckc_w 50.0
set rcb_l 220.0
set load_w 1.5
set load_l 2.0
set load_m 4
set rep_load_m 1
set res_w 0.69
set res_l 90.0
set res_m 4
set rr_m 1
# the loads' poly unit to VSS
set res2_l 160.0
set res2_m 4
set rr2_m 1
set clr_w 1.0
set inv_wn 0.42
set inv_wp 0.84
set lg 0.15

# array plan: columns of the inner array, bottom segment first; D is a dummy filler
set col_h 16
set cap_px 17.0
set cap_gy 1.2
set columns {
    {{6 16}}
    {{5 16}}
    {{6 16}}
    {{3 8} {CA 4} {CB 4}}
    {{4 16}}
    {{2 4} {1 2} {0 1} {D 9}}
    {{6 16}}
    {{5 16}}
    {{6 16}}
}

# helpers
proc f {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
proc sq {layer x y h} { r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# lines: horizontal and vertical, width w centred on the track
proc hl {layer y x1 x2 w} { set h [expr {$w/2.0}]; r $layer $x1 [expr {$y-$h}] $x2 [expr {$y+$h}] }
proc vl {layer x y1 y2 w} { set h [expr {$w/2.0}]; r $layer [expr {$x-$h}] $y1 [expr {$x+$h}] $y2 }
proc v1 {x y} {
    r m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    r m2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    sq via1 $x $y 0.13
}
proc v2 {x y} { sq m2 $x $y 0.185; sq m3 $x $y 0.2; sq via2 $x $y 0.14 }
proc v3 {x y} { sq m3 $x $y 0.2; sq m4 $x $y 0.2; sq via3 $x $y 0.16 }
proc v12 {x y} { v1 $x $y; v2 $x $y }
proc mc {x y} { sq li $x $y 0.2; sq m1 $x $y 0.2; sq viali $x $y 0.085 }
proc v23 {x y} { v2 $x $y; v3 $x $y; sq m3 $x $y 0.25 }
proc v123 {x y} { v1 $x $y; v2 $x $y; v3 $x $y; sq m3 $x $y 0.25 }
proc tag {name layer x y} {
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    label $name FreeSans 0.3um 0 0 0 c $layer
}
proc lab {name layer x y} { tag $name $layer $x $y; port make }

# generated cells, and their shapes read back from the saved cell
set gcache [dict create]
proc gen {dev args} {
    global gcache out
    set key [list $dev {*}$args]
    if {[dict exists $gcache $key]} { return [dict get $gcache $key] }
    set g [magic::gencell_makecell sky130::$dev {*}$args]
    load $g
    save $out/cells/$g
    load ramp_core
    set shapes [dict create]
    set fh [open $out/cells/$g.mag]
    set layer ""
    while {[gets $fh line] >= 0} {
        if {[string match "<< *" $line]} { set layer [lindex $line 1]; continue }
        if {[lindex $line 0] eq "rect"} {
            set v {}
            foreach n [lrange $line 1 4] { lappend v [expr {$n / 200.0}] }
            dict lappend shapes $layer $v
        }
    }
    close $fh
    dict set shapes name $g
    dict set gcache $key $shapes
    return $shapes
}
proc shp {g layer} { if {[dict exists $g $layer]} { return [dict get $g $layer] }; return {} }
proc place {g x y} {
    box values 0 0 0 0
    getcell [dict get $g name] child 0 0 parent [f $x]um [f $y]um
}
proc bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach q $rects {
        lassign $q a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}
proc bycx {rects} { lsort -real -index 0 $rects }

# a MOS cell with its shapes: stripes (diffusion contacts), pads (poly contacts)
# sorted by x, the ring's lower metal bar and the outline
proc mos {type w l nf args} {
    set dev sky130_fd_pr__[dict get {n nfet_01v8 p pfet_01v8 pl pfet_01v8_lvt} $type]
    set vg [expr {[dict exists $args viagt] ? {} : {viagb 100}}]
    set g [gen $dev w $w l $l nf $nf guard 1 {*}$vg {*}$args]
    set dc [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    set info [dict create name [dict get $g name]]
    dict set info stripes [bycx [shp $g $dc]]
    dict set info pads [bycx [shp $g polycont]]
    set m1 [shp $g metal1]
    lassign [bbox $m1] - ylo - yhi
    set bar {}
    set tbar {}
    foreach q $m1 {
        if {[lindex $q 1] < $ylo + 0.25} { lappend bar $q }
        if {[lindex $q 3] > $yhi - 0.25} { lappend tbar $q }
    }
    dict set info bar [bbox $bar]
    dict set info tbar [bbox $tbar]
    set all {}
    foreach {k v} $g { if {$k ni {name checkpaint}} { lappend all {*}$v } }
    dict set info box [bbox $all]
    return $info
}
proc at {rect x y} {
    lassign $rect a b c d
    list [expr {$a+$x}] [expr {$b+$y}] [expr {$c+$x}] [expr {$d+$y}]
}

cellname create ramp_core
load ramp_core
snap internal

# spine: one metal 4 line per net between the array and the core
# VCAS sits between CBS and VDDC: coupling to a line that does not follow VDDC lets it lag a supply step
set spine_nets {X SD CD SC CC SB IREF PD PG PF GL SSD SSC A B AR AM BM ARM VG VSW EN ENB ENBL PRE PREB VBN CBS VCAS VDDC Y VQW VSS VDD}
set spine_x0 192.0
set spine_ext {}
proc spx {net} {
    global spine_nets spine_x0
    set i [lsearch $spine_nets $net]
    if {$i < 0} { error "no spine line for $net" }
    expr {$spine_x0 + $i * 0.8 + ($i >= [llength $spine_nets] - 2 ? ($i - [llength $spine_nets] + 3) * 1.0 : 0)}
}
proc spine {net y} {
    global spine_ext
    if {![dict exists $spine_ext $net]} { dict set spine_ext $net [list $y $y]; return }
    lassign [dict get $spine_ext $net] a b
    dict set spine_ext $net [list [expr {min($a,$y)}] [expr {max($b,$y)}]]
}
# a metal 3 shape at (x, y) joined to its spine line; two such lines must not meet
set att_lines {}
proc att {net x y} {
    global att_lines
    set sx [spx $net]
    foreach l $att_lines {
        lassign $l n2 y2 a b
        if {$n2 ne $net && abs($y2 - $y) < 0.75 && min($x, $sx) < $b && max($x, $sx) > $a} {
            error "lines of $net and $n2 meet at y = $y"
        }
    }
    lappend att_lines [list $net $y [expr {min($x, $sx)}] [expr {max($x, $sx)}]]
    hl m3 $y $x $sx 0.4
    v3 $sx $y
    spine $net $y
}
# a pad on the spine joined from the left, which a line from the right must not cross
proc spad {net y} {
    global att_lines
    lappend att_lines [list $net $y [spx $net] [spx $net]]
    spine $net $y
}

# capacitor array
set cu [gen sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l nx 1 ny 1]
set u_capm [bbox [shp $cu mimcap]]
set u_top [bbox [shp $cu mimcapcontact]]
set u_m3 [bbox [shp $cu metal3]]
set u_strip [bbox [shp $cu via3]]
set cap_py [expr {[lindex $u_m3 3] - [lindex $u_m3 1] + $cap_gy}]
set ncol [llength $columns]
set ring_cols [expr {$ncol + 2}]
set ring_rows [expr {$col_h + 2}]
# array origin: centre of the lower left ring unit
set ax0 10.0
set ay0 60.0
proc ucx {c} { global ax0 cap_px; expr {$ax0 + $c * $cap_px} }
proc ucy {r} { global ay0 cap_py; expr {$ay0 + $r * $cap_py} }
# a unit's shapes at ring place (c, r)
proc ushape {which c r} { global u_$which; at [set u_$which] [ucx $c] [ucy $r] }

# top and bottom chains between vertical neighbours of one segment
proc chain {c r} {
    lassign [ushape m3 $c $r] x1 y1 x2 y2
    lassign [ushape m3 $c [expr {$r+1}]] - yb - -
    r m3 $x1 $y2 $x2 $yb
    lassign [ushape top $c $r] x1 y1 x2 y2
    lassign [ushape top $c [expr {$r+1}]] - yb - -
    set xm [expr {($x1+$x2)/2.0}]
    r m4 [expr {$xm-2.0}] $y2 [expr {$xm+2.0}] $yb
}
# a dummy: top plate tied to its own bottom plate
proc short {c r} {
    lassign [ushape top $c $r] x1 y1 x2 y2
    lassign [ushape strip $c $r] sx1 - sx2 -
    set ym [expr {($y1+$y2)/2.0}]
    r m4 [expr {$x2-1.0}] [expr {$ym-1.0}] [expr {$sx2+0.01}] [expr {$ym+1.0}]
}

for {set c 0} {$c < $ring_cols} {incr c} {
    for {set r 0} {$r < $ring_rows} {incr r} {
        place $cu [ucx $c] [ucy $r]
    }
}
# dummy ring
foreach c [list 0 [expr {$ring_cols-1}]] {
    for {set r 0} {$r < $ring_rows} {incr r} {
        short $c $r
        if {$r < $ring_rows-1} { chain $c $r }
    }
}
for {set c 1} {$c < $ring_cols-1} {incr c} {
    short $c 0
    short $c [expr {$ring_rows-1}]
}

# dummies on VSS: metal 2 along the top and bottom rows of the ring, beside each capm
set dvx [expr {[lindex $u_capm 2] + 0.55}]
foreach r [list 0 [expr {$ring_rows-1}]] {
    for {set c 0} {$c < $ring_cols} {incr c} { v2 [expr {[ucx $c] + $dvx}] [ucy $r] }
    hl m2 [ucy $r] [expr {[ucx 0] + $dvx}] [expr {[ucx [expr {$ring_cols-1}]] + $dvx}] 0.4
}
# the ring's columns join both rows; the lower row goes on to the spine
hl m2 [ucy 0] [expr {[ucx 0] + $dvx}] [spx VSS] 0.4
v23 [spx VSS] [ucy 0]
spad VSS [ucy 0]

# segments: chains, then one line per net in the gap to the right of the column;
# a higher segment takes a farther slot, so no connection crosses another line
set gap_x0 [expr {[lindex $u_m3 2] + 0.45 + 0.2}]
set slot_p 0.8
set line_w 0.4
set arr_bot [expr {[ucy 0] + [lindex $u_m3 1]}]
set band_top [expr {$arr_bot - 2.0}]
set lines {}
for {set c 0} {$c < $ncol} {incr c} {
    set rc [expr {$c + 1}]
    set r 1
    set nb 0
    set tnets {}
    set bnets {}
    foreach seg [lindex $columns $c] {
        lassign $seg what n
        set r0 $r
        for {set i 0} {$i < $n} {incr i} {
            if {$i < $n-1} { chain $rc $r }
            if {$what eq "D"} { short $rc $r }
            incr r
        }
        if {$what eq "D"} {
            # a filler at the top of its column joins the ring's row
            set x [expr {[ucx $rc] + $dvx}]
            v2 $x [ucy [expr {$r-1}]]
            vl m2 $x [ucy [expr {$r-1}]] [ucy $r] 0.4
        }
        if {$what eq "D"} continue
        if {$what eq "CA" || $what eq "CB"} {
            set tn $what
            set bn VSS
        } else {
            set tn T$what
            set bn B$what
        }
        lappend tnets [list $tn $r0]
        if {[lsearch -index 0 $bnets $bn] < 0} {
            lappend bnets [list $bn $r0]
        } else {
            # shares the bottom net with the segment below
            chain $rc [expr {$r0-1}]
            lassign [ushape top $rc [expr {$r0-1}]] x1 y1 x2 y2
            lassign [ushape top $rc $r0] - yb - -
            set xm [expr {($x1+$x2)/2.0}]
            # undo the top chain: only the plates are shared
            box values [f [expr {$xm-2.0}]]um [f $y2]um [f [expr {$xm+2.0}]]um [f $yb]um
            erase m4
        }
    }
    set s 0
    foreach b $bnets {
        lassign $b net r0
        set x [expr {[ucx $rc] + $gap_x0 + $s * $slot_p}]
        lassign [ushape m3 $rc $r0] - y1 x2 y2
        set ym [expr {[ucy $r0]}]
        r m3 $x2 [expr {$ym-0.4}] $x [expr {$ym+0.4}]
        vl m3 $x $band_top [expr {$ym+0.4}] $line_w
        lappend lines [list $net m3 $x]
        incr s
    }
    foreach t $tnets {
        lassign $t net r0
        set x [expr {[ucx $rc] + $gap_x0 + $s * $slot_p}]
        lassign [ushape top $rc $r0] x1 y1 x2 y2
        set xm [expr {($x1+$x2)/2.0}]
        set yg [expr {[ucy $r0] - $cap_py/2.0}]
        r m4 [expr {$xm-1.0}] [expr {$yg-0.25}] [expr {$xm+1.0}] $y1
        hl m4 $yg $xm [expr {$x+0.2}] 0.5
        vl m4 $x $band_top [expr {$yg+0.25}] $line_w
        lappend lines [list $net m4 $x]
        incr s
    }
}

# switches
# per bit: NT (X to T), NB (Y to B) on D; PT, PB on DB; rows from the top
set rows {NT n X T D NB n Y B D PT p X T DB PB p Y B DB}
set sw_dev {}
for {set k 0} {$k < $bits} {incr k} {
    set nu [expr {1 << $k}]
    foreach type {n p} w [list $swn_w $swp_w] nfmax [list $swn_nf_max $swp_nf_max] l [list $sw_l $swp_l] gen {n pl} {
        set nf [expr {max(1, min($nu, $nfmax, int($w * $nu / $sw_wf_min)))}]
        dict set sw_dev $type$k [mos $gen [expr {$w * $nu / $nf}] $l $nf]
    }
}
# column places: gate lines on the left, the device, then room
set sw_cx {}
set x [expr {$ax0 + 95.0}]
for {set k 0} {$k < $bits} {incr k} {
    lappend sw_cx $x
    lassign [dict get [dict get $sw_dev p$k] box] a - b -
    lassign [dict get [dict get $sw_dev n$k] box] c - e -
    set x [expr {$x + 3.0 + max($b - $a, $e - $c) + 3.0}]
}
set xn_g 1.3
set xp_g 0.5
set dev_dx 3.0
# rows: net1 bar above, ring bar, net2 bar below
set y [expr {$band_top - 16 * 0.8 - 3.0}]
set sw_rows {}
foreach {rn type n1 n2 gn} $rows {
    set hmax 0
    set barrel 0
    for {set k 0} {$k < $bits} {incr k} {
        set d [dict get $sw_dev $type$k]
        set h [expr {[lindex [dict get $d box] 3] - [lindex [dict get $d bar] 1]}]
        set hmax [expr {max($hmax, $h)}]
    }
    set ytop [expr {$y - 0.8}]
    set ybar [expr {$ytop - $hmax - 0.3}]
    lappend sw_rows [list $rn $type $n1 $n2 $gn $ytop $ybar]
    set y [expr {$ybar - 1.6}]
}
set sw_bot $y
set xsw {}
set gtop {}
foreach row $sw_rows {
    lassign $row rn type n1 n2 gn ytop ybar
    set xl [expr {[lindex $sw_cx 0] - 1.0}]
    v23 [spx $n1] $ytop
    spad $n1 $ytop
    set y2 [expr {$ybar - 0.75}]
    # the line of X or Y steps down to just above each device, stepping in the room
    # after the device
    set xs $xl
    for {set k 0} {$k < $bits} {incr k} {
        set d [dict get $sw_dev $type$k]
        set cx [lindex $sw_cx $k]
        set st [dict get $d stripes]
        set s0 [lindex $st 0]
        set ox [expr {$cx + $dev_dx - [lindex $s0 0]}]
        set oy [expr {$ybar - ([lindex [dict get $d bar] 1] + [lindex [dict get $d bar] 3]) / 2.0}]
        place $d $ox $oy
        set yx [expr {min($ytop, $oy + [lindex [dict get $d box] 3] + 0.5)}]
        if {$k > 0 && abs($yx - $yprev) > 0.001} { vl m2 $xs $yprev $yx 0.4 }
        set xe [expr {$k < $bits - 1 ? $ox + [lindex [dict get $d box] 2] + 1.0 : [spx $n1]}]
        hl m2 $yx $xs $xe 0.4
        set xs $xe
        set yprev $yx
        set xt [expr {$cx + $dev_dx + 0.085}]
        set xb [expr {$xt + 0.8}]
        set xn [expr {$n2 eq "T" ? $xt : $xb}]
        dict set xsw $n2$k $xn
        dict set xsw $gn$k [expr {$cx + ($type eq "n" ? $xn_g : $xp_g)}]
        # drains and sources
        set i 0
        set xmax $xn
        foreach s $st {
            lassign [at $s $ox $oy] a b c e
            set sx [expr {($a+$c)/2.0}]
            # each stripe taken at the end that faces its line, so the lines of X and Y stay short
            if {$i % 2} {
                set sy [expr {$e - 0.2}]
                v1 $sx $sy
                vl m2 $sx $sy $yx 0.26
            } else {
                set sy [expr {$b + 0.2}]
                v1 $sx $sy
                vl m2 $sx $sy $y2 0.26
                set xmax [expr {max($xmax, $sx)}]
            }
            incr i
        }
        hl m2 $y2 [expr {$xt - 0.2}] [expr {$xmax + 0.13}] 0.4
        v2 $xn $y2
        # gate: bars over the upper and lower poly contacts, joined on the left
        set top {}
        set bot {}
        foreach p [dict get $d pads] {
            set p [at $p $ox $oy]
            if {[lindex $p 1] > $oy} { lappend top $p } else { lappend bot $p }
        }
        lassign [at $s0 $ox $oy] sx1 sy1 - sy2
        set gx2 [expr {$sx1 - 0.225}]
        set gx1 [expr {$gx2 - 0.3}]
        set gy1 $sy1
        set gy2 $sy2
        foreach grp [list $top $bot] {
            if {![llength $grp]} continue
            lassign [bbox $grp] a b c e
            r m1 $gx1 [expr {$b-0.03}] [expr {$c+0.06}] [expr {$e+0.03}]
            set gy1 [expr {min($gy1, $b)}]
            set gy2 [expr {max($gy2, $e)}]
        }
        r m1 $gx1 $gy1 $gx2 $gy2
        set xg [dict get $xsw $gn$k]
        set ym [expr {($sy1 + $sy2) / 2.0}]
        hl m1 $ym $xg $gx2 0.3
        v12 $xg $ym
        if {![dict exists $gtop $gn$k] || [dict get $gtop $gn$k] < $ym} { dict set gtop $gn$k $ym }
    }
    # ring bars joined along the row
    set sn [expr {$type eq "n" ? "VSS" : "VQW"}]
    hl m1 $ybar $xl [spx $sn] 0.23
    v123 [spx $sn] $ybar
    spad $sn $ybar
}

# bus band between array and switches
set bus_nets {VSS}
for {set k [expr {$bits-1}]} {$k >= 0} {incr k -1} { lappend bus_nets T$k B$k }
set bus_y {}
set i 0
foreach n $bus_nets {
    dict set bus_y $n [expr {$band_top - 0.6 - $i * 0.8}]
    incr i
}
set band_bot [expr {$band_top - 0.6 - $i * 0.8}]
set bus_x {}
proc busx {n x} {
    global bus_x
    if {![dict exists $bus_x $n]} { dict set bus_x $n [list $x $x]; return }
    lassign [dict get $bus_x $n] a b
    dict set bus_x $n [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}
foreach l $lines {
    lassign $l net layer x
    if {$net eq "CA" || $net eq "CB"} {
        vl m4 $x [expr {$band_bot - 1.0}] $band_top $line_w
        lab $net m4 $x [expr {$band_bot - 0.5}]
        continue
    }
    set yb [dict get $bus_y $net]
    if {$layer eq "m4"} {
        vl m4 $x [expr {$yb - 0.2}] $band_top $line_w
        v23 $x $yb
    } else {
        vl m3 $x [expr {$yb - 0.2}] $band_top $line_w
        v2 $x $yb
    }
    busx $net $x
}
# switch side: metal 1 down through the band, metal 3 over the switches
set low [dict create]
foreach row $sw_rows {
    lassign $row rn type n1 n2 gn ytop ybar
    for {set k 0} {$k < $bits} {incr k} {
        dict set low $n2$k [expr {$ybar - 0.75}]
        if {![dict exists $low hi$gn$k]} { dict set low hi$gn$k $ybar }
    }
}
for {set k 0} {$k < $bits} {incr k} {
    foreach n [list T$k B$k] {
        set x [dict get $xsw $n]
        set yb [dict get $bus_y $n]
        vl m1 $x [expr {$band_bot - 0.6}] [expr {$yb + 0.16}] 0.3
        v1 $x $yb
        v12 $x [expr {$band_bot - 0.6}]
        vl m3 $x [expr {[dict get $low $n] - 0.2}] [expr {$band_bot - 0.6}] $line_w
        busx $n $x
    }
    foreach n [list D$k DB$k] {
        set x [dict get $xsw $n]
        vl m3 $x [expr {$sw_bot - 1.0}] [expr {[dict get $gtop $n] + 0.2}] $line_w
        lab $n m3 $x [expr {$sw_bot - 0.8}]
    }
}
busx VSS [spx VSS]
v23 [spx VSS] [dict get $bus_y VSS]
spad VSS [dict get $bus_y VSS]
foreach n $bus_nets {
    if {![dict exists $bus_x $n]} continue
    lassign [dict get $bus_x $n] a b
    hl m2 [dict get $bus_y $n] [expr {$a - 0.3}] [expr {$b + 0.3}] 0.4
}

# MOS rows with channels
# devs: {type wf l nf S D G ?B?}, type n, p or pl (low threshold); drains and gates rise
# to the buses above the row, sources and the ring (the body, S unless B is given) go
# down to the buses below it. Returns the buses: net -> {y x1 x2}
proc mrow {x0 ybar devs above below {gap 1.6}} {
    set x $x0
    set placed {}
    set ytop -1e9
    foreach dv $devs {
        lassign $dv type wf l nf S D G B
        set d [mos $type $wf $l $nf topc 1 botc 0]
        lassign [dict get $d box] bx1 by1 bx2 by2
        lassign [dict get $d bar] - ry1 - ry2
        set ox [expr {$x - $bx1}]
        set oy [expr {$ybar - ($ry1 + $ry2) / 2.0}]
        place $d $ox $oy
        if {$B eq ""} { set B $S }
        lappend placed [list $d $ox $oy $S $D $G $B]
        set ytop [expr {max($ytop, $oy + $by2)}]
        set x [expr {$ox + $bx2 + $gap}]
    }
    set xend $x
    set buses {}
    set i 0
    foreach n $above { dict set buses a/$n [list [expr {$ytop + 0.6 + $i * 0.8}] 1e9 -1e9]; incr i }
    set i 0
    foreach n $below { dict set buses b/$n [list [expr {$ybar - 0.9 - $i * 0.8}] 1e9 -1e9]; incr i }
    foreach p $placed {
        lassign $p d ox oy S D G B
        set st [dict get $d stripes]
        # a short gate has poly contacts below the channel too
        set top {}
        set bot {}
        foreach q [dict get $d pads] {
            set q [at $q $ox $oy]
            if {[lindex $q 1] > $oy} { lappend top $q } else { lappend bot $q }
        }
        set i 0
        foreach s $st {
            lassign [at $s $ox $oy] a b c e
            set sx [expr {($a+$c)/2.0}]
            if {$i % 2} {
                set sy [expr {($b+$e)/2.0}]
                v1 $sx $sy
                set yb [lindex [dict get $buses a/$D] 0]
                vl m2 $sx $sy $yb 0.26
                v2 $sx $yb
                set buses [busext $buses a/$D $sx]
            } elseif {$B eq $S && ![llength $bot]} {
                r m1 [expr {$sx-0.115}] [expr {$b-0.06}] [expr {$sx+0.115}] [expr {$ybar}]
            } elseif {$B eq $S} {
                set sy [expr {$b + 0.2}]
                v1 $sx $sy
                vl m2 $sx $sy $ybar 0.26
                v1 $sx $ybar
            } else {
                set sy [expr {$b + 0.2}]
                v1 $sx $sy
                set yb [lindex [dict get $buses b/$S] 0]
                vl m2 $sx $sy $yb 0.26
                v2 $sx $yb
                set buses [busext $buses b/$S $sx]
            }
            incr i
        }
        # gate bars over the poly contacts, those below joined on the left; up on metal 1
        # past the ring and left
        set xj [expr {[lindex [at [lindex $st 0] $ox $oy] 0] - 0.525}]
        foreach grp [list $bot $top] {
            if {![llength $grp]} continue
            lassign [bbox $grp] a b c e
            if {[llength $bot]} { set a [expr {$xj + 0.06}] }
            r m1 [expr {$a-0.06}] [expr {$b-0.03}] [expr {$c+0.06}] [expr {$e+0.03}]
        }
        if {[llength $bot]} { r m1 $xj [expr {[lindex [bbox $bot] 1] - 0.03}] [expr {$xj + 0.3}] [expr {$e + 0.03}] }
        lassign [lindex [bycx $top] 0] pa - pc -
        set px [expr {($pa+$pc)/2.0}]
        set gy [expr {$oy + [lindex [dict get $d box] 3] + 0.35}]
        set gx [expr {[llength $bot] ? $xj + 0.15 : $px - 0.6}]
        vl m1 $px $e $gy 0.23
        hl m1 $gy $gx $px 0.3
        v1 $gx $gy
        set yb [lindex [dict get $buses a/$G] 0]
        vl m2 $gx $gy $yb 0.26
        v2 $gx $yb
        set buses [busext $buses a/$G $gx]
        # body, with the sources unless B differs
        lassign [dict get $d bar] rx1 - rx2 -
        set sx [expr {$ox + ([lindex $st 1 0] + [lindex $st 1 2]) / 2.0}]
        if {$B ne $S} {
            # the ring bar runs on past the device, clear of the source lines
            set sx [expr {$ox + $rx2 + 0.45}]
            hl m1 $ybar [expr {$ox + $rx2 - 0.1}] [expr {$sx + 0.13}] 0.23
        }
        set sy [expr {$ybar}]
        v1 $sx $sy
        set yb [lindex [dict get $buses b/$B] 0]
        vl m2 $sx $sy $yb 0.26
        v2 $sx $yb
        set buses [busext $buses b/$B $sx]
    }
    dict for {n v} $buses {
        lassign $v y a b
        if {$a < 1e8} { hl m3 $y [expr {$a - 0.3}] [expr {$b + 0.3}] 0.4 }
    }
    dict set buses _xend $xend
    dict set buses _ytop $ytop
    return $buses
}
# a device of mrow from its size {W L fingers}
proc fingers {size} { lassign $size w l nf; list [expr {$w / $nf}] $l $nf }
proc dv {type size args} { list $type {*}[fingers $size] {*}$args }
proc busext {buses n x} {
    lassign [dict get $buses $n] y a b
    dict set buses $n [list $y [expr {min($a,$x)}] [expr {max($b,$x)}]]
    return $buses
}
# join a row's buses of a net to the spine from their left ends
proc rowatt {buses n} {
    foreach k [list a/$n b/$n] {
        if {![dict exists $buses $k]} continue
        lassign [dict get $buses $k] y a b
        if {$a < 1e8} { att $n [expr {$a - 0.3}] $y }
    }
}

# charge mirror units
# each unit: its resistor (a snake, turned) over or under the device, on the side away
# from the device's drain line. The precharge diode's units fill rows of their own above.
# M8's and the charge sources' units form a block of two row pairs, each pair facing
# one channel of drain lines; MSX and MSY take crossed halves of the block and share
# its outer rows with M8's two units, which stand in the middle column.
set ud [mos p [expr {$unit_w / $unit_nf}] $unit_l $unit_nf topc 1 botc 0]
# the unit upside down: gate contacts and ring metal swapped
set uf [mos p [expr {$unit_w / $unit_nf}] $unit_l $unit_nf topc 0 botc 1 viagt 100 viagb 0]
# Magic extracts the nine-fold snake 1.22 um shorter than its segments
set useg [expr {($unit_rl + 1.22) / $unit_rseg}]
set ur [gen sky130_fd_pr__res_high_po_0p69 w $res_w l $useg nx $unit_rseg snake 1]
lassign [dict get $ud box] ubx1 uby1 ubx2 uby2
# the resistor turned by magic's 90: (x, y) -> (y, -x)
set rb {}
foreach {k v} $ur { if {$k ni {name checkpaint}} { lappend rb {*}$v } }
lassign [bbox $rb] rx1 ry1 rx2 ry2
set rterm {}
foreach q [lsort -real -index 0 [shp $ur xpolycontact]] {
    lassign $q a b c d
    lappend rterm [list $b [expr {-$c}] $d [expr {-$a}]]
}
# rotated outline
set rw [expr {$ry2 - $ry1}]
set rh [expr {$rx2 - $rx1}]
set upx [expr {max($ubx2 - $ubx1, $rw) + 1.5}]
# the cascodes of X and Y stand between the spine and the units
lassign [dict get [mos pl {*}[fingers $mkx] topc 1 botc 0] box] kbx1 - kbx2 -
set kx0 [expr {[spx VDD] + 2.0}]
set ux0 [expr {$kx0 + $kbx2 - $kbx1 + 3.0}]
set u_right [expr {$ux0 + $unit_cols * $upx}]
set x_pg [expr {$u_right + 1.0}]
set x_spd [expr {$x_pg + 1.0}]
set x_vddc [expr {$x_spd + 1.0}]
set x_gl [expr {$x_vddc + 1.0}]

# heights of a unit from its ring bar on the channel side: s is 1 with the device
# above the bar, -1 below it; returns the PG line, the resistor's centre, the VDDC line
proc ugeo {ybar s} {
    global ud uf rh
    set d [expr {$s > 0 ? $ud : $uf}]
    lassign [dict get $d box] - by1 - by2
    lassign [dict get $d [expr {$s > 0 ? "bar" : "tbar"}]] - a - b
    set oyd [expr {$ybar - ($a + $b) / 2.0}]
    set ypg [expr {$oyd + ($s > 0 ? $by2 : $by1) + $s * 1.2}]
    set yrn [expr {$ypg + $s * 1.0}]
    list $oyd $ypg [expr {$yrn + $s * $rh / 2.0}] [expr {$yrn + $s * ($rh + 0.8)}]
}
proc uheight {s} { lassign [ugeo 0.0 $s] - - - yv; expr {abs($yv)} }

proc unit {dev cx ybar s yt} {
    global ud uf ur rterm rx1 rx2 ry1 ry2 unit_drain unit_gate
    set d [expr {$s > 0 ? $ud : $uf}]
    lassign [dict get $d box] bx1 - bx2 -
    lassign [ugeo $ybar $s] oyd ypg ryc yv
    set oxd [expr {$cx - ($bx1 + $bx2) / 2.0}]
    place $d $oxd $oyd
    set dn [dict get $unit_drain $dev]
    set gn [dict get $unit_gate $dev]
    set u [dict create ypg $ypg yv $yv]
    # resistor: centre of its turned outline on (cx, ryc)
    set orx [expr {$cx - ($ry1 + $ry2) / 2.0}]
    set ory [expr {$ryc + ($rx1 + $rx2) / 2.0}]
    box values 0 0 0 0
    getcell [dict get $ur name] 90 child 0 0 parent [f $orx]um [f $ory]um
    set t {}
    foreach q [lsort -real -decreasing -index 1 $rterm] {
        lassign [at $q $orx $ory] a b c e
        lappend t [list [expr {($a+$c)/2.0}] [expr {($b+$e)/2.0}]]
    }
    if {$s < 0} { set t [lreverse $t] }
    lassign $t tf tn
    lassign $tf tfx tfy
    lassign $tn tnx tny
    # the snake's ends have no metal of their own; the far end to VDDC
    mc $tfx $tfy
    mc $tnx $tny
    vl m1 $tfx $tfy $yv 0.3
    set st [dict get $d stripes]
    set pads {}
    foreach q [dict get $d pads] { lappend pads [at $q $oxd $oyd] }
    lassign [bbox $pads] pa pb pc pe
    r m1 [expr {$pa-0.06}] [expr {$pb-0.03}] [expr {$pc+0.06}] [expr {$pe+0.03}]
    set sx {}
    foreach q $st { lassign [at $q $oxd $oyd] a b c e; lappend sx [expr {($a+$c)/2.0}] }
    lassign [at [lindex $st 0] $oxd $oyd] - sb - se
    if {$s > 0} {
        set ys [expr {$se - 0.5}]
        set yd [expr {$sb + 0.5}]
    } else {
        set ys [expr {$sb + 0.5}]
        set yd [expr {$se - 0.5}]
    }
    dict set u ys $ys
    # sources joined on metal 2, reached from the resistor's near end on metal 3
    for {set i 0} {$i < [llength $st]} {incr i 2} { v12 [lindex $sx $i] $ys }
    hl m2 $ys [lindex $sx 0] [lindex $sx end] 0.3
    v12 $tnx $tny
    vl m3 $tnx [expr {$ys - $s * 0.2}] $tny 0.4
    hl m3 $ys $tnx [lindex $sx 0] 0.4
    hl m3 $ys [lindex $sx 0] [lindex $sx end] 0.4
    if {$dev eq "MPD"} { v3 $tnx [expr {$ys + $s * 1.0}]; dict set u spd [list $tnx [expr {$ys + $s * 1.0}]] }
    # drains to the channel
    set dx {}
    for {set i 1} {$i < [llength $st]} {incr i 2} {
        set x [lindex $sx $i]
        v1 $x $yd
        vl m2 $x $yd $yt 0.26
        v2 $x $yt
        lappend dx $x
        if {$gn eq $dn} {
            if {$s > 0} { r m1 [expr {$x-0.115}] $se [expr {$x+0.115}] $pb } else { r m1 [expr {$x-0.115}] $pe [expr {$x+0.115}] $sb }
        }
    }
    dict set u dx $dx
    set gx [expr {($pa + [lindex [lindex $pads 0] 2]) / 2.0}]
    dict set u gx $gx
    if {$gn eq "PG"} {
        v1 $gx [expr {($pb+$pe)/2.0}]
        vl m2 $gx [expr {($pb+$pe)/2.0}] $ypg 0.26
    } elseif {$gn ne $dn} {
        # a gate of its own: on metal 1 past the PG line, then a metal 4 line
        set yg [expr {$ypg + $s * 0.7}]
        vl m1 $gx [expr {$s > 0 ? $pe : $pb}] $yg 0.3
        v123 $gx $yg
        dict set u gl [list $gn $gx $yg]
    }
    return $u
}

# a row of units, devs by column ("-" leaves the place empty), drains on the lines
# of tracks (net -> y); the row's lines run on to the trunks on the right.
# Returns net -> {x1 x2} of the drains
proc urow {devs ybar s tracks} {
    global ux0 upx x_pg x_vddc x_gl x_spd unit_drain
    lassign [ugeo $ybar $s] - ypg - yv
    set used {}
    set gl {}
    set spd {}
    set col 0
    foreach dev $devs {
        set cx [expr {$ux0 + $col * $upx + $upx / 2.0}]
        incr col
        if {$dev eq "-"} continue
        set dn [dict get $unit_drain $dev]
        set u [unit $dev $cx $ybar $s [dict get $tracks $dn]]
        foreach x [dict get $u dx] {
            if {[dict exists $used $dn]} {
                lassign [dict get $used $dn] a b
                dict set used $dn [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
            } else {
                dict set used $dn [list $x $x]
            }
        }
        if {[dict exists $u gl]} { lappend gl [dict get $u gl] }
        if {[dict exists $u spd]} { lappend spd [dict get $u spd] }
    }
    hl m2 $ypg $ux0 $x_pg 0.3
    hl m1 $yv $ux0 $x_vddc 0.3
    v12 $x_vddc $yv
    hl m1 $ybar $ux0 $x_vddc 0.23
    v12 $x_vddc $ybar
    if {[llength $gl]} {
        lassign [lindex [lsort -real -index 1 $gl] 0] - x y
        hl m4 $y $x $x_gl 0.4
        v3 $x_gl $y
    }
    if {[llength $spd]} {
        lassign [lindex [lsort -real -index 0 $spd] 0] x y
        hl m4 $y $x $x_spd 0.4
        v3 $x_spd $y
    }
    return $used
}
proc track {y x1 x2} { hl m3 $y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] 0.3 }

# the timing block: M8's units at (0, 5) and (3, 5), both halves centred on column 5.5;
# its lines to the spine from the trunks run below the lowest pad by which the switches
# join the spine
set tblock {
    {MSX MSX MSX MSX MSX M8 MSY MSY MSY MSY MSY MSY}
    {MSX MSX MSX MSX MSX MSX -  MSY MSY MSY MSY MSY}
    {MSY MSY MSY MSY MSY MSY -  MSX MSX MSX MSX MSX}
    {MSY MSY MSY MSY MSY M8 MSX MSX MSX MSX MSX MSX}
}
set hup [uheight 1]
set hdn [uheight -1]
set chan [expr {1.8 + 2 * 0.8}]
set tlow -46.0
set yb3 [expr {$tlow + 1.0 + $hdn}]
set yb2 [expr {$yb3 + $chan}]
set yb1 [expr {$yb2 + $hup + $hdn}]
set yb0 [expr {$yb1 + $chan}]
set ttop [expr {$yb0 + $hup}]
# channel lines: IREF next to M8's row, the side that leaves on the left in the middle
set cha [dict create IREF [expr {$yb0 - 0.9}] CX [expr {$yb0 - 1.7}] CY [expr {$yb0 - 2.5}]]
set chb [dict create CX [expr {$yb2 - 0.9}] CY [expr {$yb2 - 1.7}] IREF [expr {$yb2 - 2.5}]]
set ua0 [urow [lindex $tblock 0] $yb0 1 $cha]
set ua1 [urow [lindex $tblock 1] $yb1 -1 $cha]
set ub0 [urow [lindex $tblock 2] $yb2 1 $chb]
set ub1 [urow [lindex $tblock 3] $yb3 -1 $chb]
set xmid [expr {$ux0 + 6.5 * $upx}]
# drains of a net over both rows of its channel
proc span {rows net} {
    set a 1e9
    set b -1e9
    foreach r $rows {
        if {![dict exists $r $net]} continue
        lassign [dict get $r $net] ra rb
        set a [expr {min($a, $ra)}]
        set b [expr {max($b, $rb)}]
    }
    list $a $b
}
# CX and CY cross between the channels in the empty column, 9 um either side of its centre
set xlx [expr {$xmid - 9.0}]
set xly [expr {$xmid + 9.0}]
# each cascode at the left end of its channel, both the same way round; their source
# buses 1.6 um below the channel's middle line, so that their lines to the spine pass
# between the pads of the switches and the band
foreach {n c ch rows x1} [list X CX $cha [list $ua0 $ua1] $xlx Y CY $chb [list $ub0 $ub1] $xly] {
    set yc [dict get $ch $c]
    set r [mrow $kx0 [expr {$yc - 0.7}] [list [dv pl $mkx $c $n VCAS VDDC]] [list $n VCAS] [list $c VDDC]]
    foreach m [list $n VCAS VDDC] { rowatt $r $m }
    lassign [dict get $r b/$c] yk xk1 xk2
    set xj [expr {$ux0 - 1.0}]
    hl m3 $yk $xk2 $xj 0.4
    v2 $xj $yk
    vl m2 $xj $yk $yc 0.4
    v2 $xj $yc
    lassign [span $rows $c] a b
    track $yc $xj [expr {max($b, $x1)}]
    tag $c m3 $xj $yc
}
foreach {n ch rows x1} [list CX $chb [list $ub0 $ub1] $xlx CY $cha [list $ua0 $ua1] $xly] {
    lassign [span $rows $n] a b
    track [dict get $ch $n] [expr {min($a, $x1)}] $b
}
foreach {n x} [list CX $xlx CY $xly] {
    v3 $x [dict get $cha $n]
    v3 $x [dict get $chb $n]
    vl m4 $x [dict get $chb $n] [dict get $cha $n] 0.4
}
# M8's drains: IREF leaves each channel on metal 4 over M8's own unit, left of its gate
foreach {ch ul y} [list $cha $ua0 [expr {$ttop + 1.5}] $chb $ub1 [expr {$tlow - 4.0}]] {
    lassign [dict get $ul IREF] a b
    set xi [expr {$a - 5.1 - 1.6}]
    set yi [dict get $ch IREF]
    track $yi $xi $b
    v3 $xi $yi
    vl m4 $xi $yi $y 0.4
    v3 $xi $y
    att IREF $xi $y
}
set ulow $tlow

# the precharge diode's units in rows of their own above, each over its PD line
set mpd [lrepeat [dict get $units MPD] MPD]
set prow [expr {$hup + 0.9 + 1.6}]
set nprow [expr {([llength $mpd] + $unit_cols - 1) / $unit_cols}]
set utop [expr {$ttop + 5.0 + $nprow * $prow}]
for {set row 0} {$row < $nprow} {incr row} {
    set yb [expr {$utop - $row * $prow - $hup}]
    set yt [expr {$yb - 0.9}]
    set ul [urow [lrange $mpd [expr {$row * $unit_cols}] [expr {($row + 1) * $unit_cols - 1}]] $yb 1 [dict create PD $yt]]
    lassign [dict get $ul PD] a b
    track $yt [expr {$ux0 - 0.1}] $b
    att PD [expr {$ux0 - 0.3}] $yt
    if {$row == $nprow - 1} { set spd_low [expr {$yt - 0.5}] }
}

# trunks on the right, joined to the spine below the timing block
set yt [expr {$utop + 1.0}]
vl m2 $x_pg [expr {$ulow - 1.0}] $yt 0.4
vl m3 $x_spd $spd_low $yt 0.4
vl m3 $x_vddc [expr {$ulow - 2.2}] $yt 0.4
vl m3 $x_gl [expr {$ulow - 3.2}] [expr {$ttop}] 0.4
v2 $x_pg [expr {$ulow - 1.0}]
att PG $x_pg [expr {$ulow - 1.0}]
att VDDC $x_vddc [expr {$ulow - 2.0}]
att GL $x_gl [expr {$ulow - 3.0}]
set ulow [expr {$ulow - 4.5}]

# rows below the units
# height of a row's devices above their ring bar
proc above {devs} {
    set h 0
    foreach dv $devs {
        lassign $dv type wf l nf
        set d [mos $type $wf $l $nf topc 1 botc 0]
        lassign [dict get $d bar] - a - b
        set h [expr {max($h, [lindex [dict get $d box] 3] - ($a + $b) / 2.0)}]
    }
    return $h
}
# next bar below a row whose lowest line is at ylow
proc nextbar {ylow devs nabove} {
    expr {$ylow - 2.0 - 0.6 - $nabove * 0.8 - [above $devs]}
}
proc rowlow {ybar nbelow} { expr {$ybar - 0.9 - $nbelow * 0.8} }

set cx0 [expr {[spx VDD] + 6.0}]
set ylow [expr {$ulow - 3.0}]
# the switches and the band join the spine from the left, on metal 3 pads that a
# line from the right would cross: rows stay out of their height
set keep_out [list [expr {$sw_bot - 2.0}] [expr {[ucy 0] + 1.0}]]
proc addrow {devs above below} {
    global cx0 ylow keep_out
    set yb [nextbar $ylow $devs [llength $above]]
    set top [expr {$yb + [above $devs] + 0.6 + [llength $above] * 0.8}]
    lassign $keep_out k1 k2
    if {$top > $k1 && $ylow > $k1} {
        set ylow $k1
        set yb [nextbar $ylow $devs [llength $above]]
    }
    set r [mrow $cx0 $yb $devs $above $below]
    foreach n [lsort -unique [concat $above $below]] { rowatt $r $n }
    set ylow [rowlow $yb [llength $below]]
}
# wide devices are split into devices of fingers no wider than this, for the
# latch-up rule (every diffusion within 15 um of a tap)
set wf_max 25.0
proc widesplit {type w l nf S D G B} {
    global wf_max
    set wf [expr {$w / $nf}]
    set k [expr {int(ceil($wf / $wf_max))}]
    set devs {}
    for {set i 0} {$i < $k} {incr i} { lappend devs [list $type [expr {$wf / $k}] $l $nf $S $D $G $B] }
    return $devs
}
set pwf [expr {$pair_w / $pair_nf}]
set pnf [expr {$pair_nf / 2}]
# the pair common-centroid, each half in its own well on its source, right below the
# timing block, with the clear devices of X, Y, A and B on its lines
set clr [list $clr_w $lg 1]
addrow [list \
    [dv n $clr X VSS ENB VSS] \
    [dv n $clr Y VSS ENBL VSS] \
    [dv n $clr VSS A ENB] \
    [dv n $clr VSS B ENBL] \
    [dv p $m3d SD AR VSS] \
    [list p $pwf $pair_l $pnf X A B] \
    [list p $pwf $pair_l $pnf Y B A] \
    [list p $pwf $pair_l $pnf Y B A] \
    [list p $pwf $pair_l $pnf X A B] \
    [dv p $m3b SB VSS AR] \
    [dv p $m3c SC VSS VSW]] \
    {AR VSS A B VSW ENB ENBL} {X SD SB SC Y VSS}

# loads, enable inverter and the cascodes' bias
addrow [list \
    [list n $load_w $load_l $load_m VSS AM VG] \
    [list n $load_w $load_l $load_m VSS BM VG] \
    [list n $load_w $load_l $rep_load_m VSS ARM VG] \
    [list n $inv_wn $lg 1 VSS ENB EN] \
    [list p $inv_wp $lg 1 VDD ENB EN] \
    [dv pl $mkb CBS VCAS VCAS VDDC] \
    [dv n $mkn VSS VCAS VBN]] \
    {AM BM ARM VG ENB EN VCAS VBN VSS} {VSS VDD CBS VDDC}

# poly resistors standing in a row, each end jogged to its own line; a width off
# the kit's steps is drawn by the nearest generator held to that width. They stay
# straight but RCB, which is folded once to stand no taller than the rest; Magic
# extracts the fold about 1 um longer than its two segments.
proc resgen {dev w l nx} { gen $dev w $w l $l wmin $w wmax $w {*}[expr {$nx > 1 ? "nx $nx snake 1" : ""}] }
set rlist {}
foreach {top bot dev w l m} [list \
    A AM sky130_fd_pr__res_high_po_0p69 $res_w $res_l $res_m \
    B BM sky130_fd_pr__res_high_po_0p69 $res_w $res_l $res_m \
    AR ARM sky130_fd_pr__res_high_po_0p69 $res_w $res_l $rr_m \
    AM VSS sky130_fd_pr__res_high_po_0p69 $res_w $res2_l $res2_m \
    BM VSS sky130_fd_pr__res_high_po_0p69 $res_w $res2_l $res2_m \
    ARM VSS sky130_fd_pr__res_high_po_0p69 $res_w $res2_l $rr2_m \
    GL PF sky130_fd_pr__res_high_po_0p69 $res_w $rf1_l 1 \
    PF PG sky130_fd_pr__res_high_po_0p69 $res_w $rf2_l 1 \
    VDDC SSD sky130_fd_pr__res_high_po_5p73 {*}$rsd 1 \
    VDDC SSC sky130_fd_pr__res_high_po_5p73 {*}$rsc 1 \
    VDD VDDC sky130_fd_pr__res_high_po_5p73 $rdc_w $rdc_l 1] {
    for {set k 0} {$k < $m} {incr k} { lappend rlist [list $dev $w $l $top $bot 1] }
}
# RCB next to the resistor of MSC, whose VDDC line it shares
set rlist [linsert $rlist end-1 [list sky130_fd_pr__res_high_po_0p69 $res_w [expr {($rcb_l - 1.0) / 2}] VDDC CBS 2]]
set n [llength $rlist]
if {$ylow > [lindex $keep_out 0]} { set ylow [lindex $keep_out 0] }
set ytop_r [expr {$ylow - 2.0 - $n * 0.8}]
set hmax 0
foreach rr $rlist {
    lassign $rr dev w l - - nx
    set b {}
    foreach {k v} [resgen $dev $w $l $nx] { if {$k ni {name checkpaint}} { lappend b {*}$v } }
    lassign [bbox $b] - by1 - by2
    set hmax [expr {max($hmax, $by2 - $by1)}]
}
set x [expr {$cx0 + 1.0}]
set i 0
set rlow $ytop_r
# neighbours with an end on the same net share that end's line
set line {}
set prev {}
foreach rr $rlist {
    lassign $rr dev w l top bot nx
    set g [resgen $dev $w $l $nx]
    set b {}
    foreach {k v} $g { if {$k ni {name checkpaint}} { lappend b {*}$v } }
    lassign [bbox $b] bx1 by1 bx2 by2
    set ox [expr {$x - $bx1}]
    set oy [expr {$ytop_r - $by2}]
    place $g $ox $oy
    # ends by height, then by x where a snake brings both to the bottom
    set t {}
    foreach q [lsort -real -index 0 [lsort -real -index 1 [shp $g xpolycontact]]] { lappend t [at $q $ox $oy] }
    if {[lindex $t 0 1] > [lindex $t 1 1] + 0.1} { set t [lreverse $t] }
    foreach q $t net [list $bot $top] up {0 1} {
        lassign $q a b c d
        set xc [expr {($a+$c)/2.0}]
        set yc [expr {($b+$d)/2.0}]
        if {[dict exists $prev $up] && [dict get $prev $up] eq $net} {
            set k [dict get $line $up]
        } else {
            set k $i
            dict set line $up $i
        }
        dict set prev $up $net
        if {$up} {
            set yj [expr {$ytop_r + 1.0 + $k * 0.8}]
        } else {
            set yj [expr {$ytop_r - $hmax - 1.0 - $k * 0.8}]
            set rlow [expr {min($rlow, $yj)}]
        }
        # the generator leaves a snake's ends without metal
        if {$nx > 1} { mc $xc $yc }
        v1 $xc $yc
        vl m2 $xc $yc $yj 0.26
        v2 $xc $yj
        att $net $xc $yj
    }
    set x [expr {$x + ($bx2 - $bx1) + 1.0}]
    incr i
}

# the replica's sources and their cascodes, the filter and the rail capacitor below
# the resistors, so that A and B, the pair's outputs, stay short
set ylow [expr {$rlow - 1.0}]
foreach {ms s c d} [list $msd SSD CD SD $msc SSC CC SC] {
    addrow [concat [widesplit p {*}$ms $s $c PG VDDC] [list [dv pl $mkd $c $d VCAS VDDC]]] [list $c PG $d VCAS] [list $s VDDC $c]
}
addrow [widesplit p [expr {$cpf_w * $cpf_m}] $cpf_l [expr {2 * $cpf_m}] VDDC VDDC PF VDDC] {VDDC PF} {VDDC}
addrow [list \
    [list n $byp_w $lg 1 PF GL PRE VSS] \
    [list n $byp_w $lg 1 PG PF PRE VSS] \
    [list n $mls_w $mls_l 1 GL VDD IREF VSS] \
    [list n $mln_w $mln_l 1 VSS GL VBN]] \
    {GL PF PRE VDD IREF VBN} {PF PG GL VSS}

# the rail capacitor: MOS capacitors of the same total gate, two devices a row
set cdc_tot [expr {$cdc_w * $cdc_m}]
set ndev [expr {2 * int(ceil($cdc_tot / ($wf_max * $cdc_nf * 2)))}]
set cwf [expr {$cdc_tot / ($ndev * $cdc_nf)}]
for {set i 0} {$i < $ndev} {incr i 2} {
    addrow [list [list n $cwf $cdc_l $cdc_nf VSS VSS VDDC] [list n $cwf $cdc_l $cdc_nf VSS VSS VDDC]] {VSS VDDC} {VSS}
}

# MIMs below the last row, each top plate reached above the capm, clear of it by more than
# capm.11 asks; returns the bottom edge of the metal 3 plate
proc mim {w ytop top bottom} {
    global cx0
    set c [gen sky130_fd_pr__cap_mim_m3_1 w $w l $w nx 1 ny 1]
    lassign [bbox [shp $c metal3]] px1 py1 px2 py2
    set ox [expr {$cx0 + 1.0 - $px1}]
    set oy [expr {$ytop - $py2}]
    place $c $ox $oy
    lassign [at [bbox [shp $c mimcap]] $ox $oy] mx1 my1 mx2 my2
    lassign [at [bbox [shp $c mimcapcontact]] $ox $oy] tx1 ty1 tx2 ty2
    set xc [expr {($tx1 + $tx2) / 2.0}]
    r m4 [expr {$xc - 1.0}] [expr {$ty2 - 0.5}] [expr {$xc + 1.0}] [expr {$my2 + 2.3}]
    v3 $xc [expr {$my2 + 2.0}]
    att $top $xc [expr {$my2 + 2.0}]
    att $bottom [expr {$ox + $px1}] [expr {($my1 + $my2) / 2.0}]
    expr {$oy + $py1}
}
# the reference's hold capacitor, then the cascode gate's bypass to VDDC
set ybot [mim $cir_w [expr {$ylow - 4.0}] VDDC IREF]
mim $ckc_w [expr {$ybot - 6.0}] VCAS VDDC

# spine and ports
set ports {VDD VSS EN PRE PREB VBN VSW VG SB SC CA CB IREF X Y A B PG PD VQW ENBL}
dict for {n e} $spine_ext {
    lassign $e a b
    set w [expr {$n eq "VSS" || $n eq "VDD" ? 1.2 : 0.4}]
    vl m4 [spx $n] [expr {$a - 0.3}] [expr {$b + 0.3}] $w
    if {$n in $ports} { lab $n m4 [spx $n] [expr {$b + 0.1}] }
    # inner nets named for probes, not ports
    if {$n in {GL PF VDDC VCAS}} { tag $n m4 [spx $n] [expr {$b + 0.1}] }
}
# ports that the core leaves unconnected
foreach n {PRE PREB VBN} {
    if {[dict exists $spine_ext $n]} continue
    vl m4 [spx $n] 140.0 142.0 0.4
    lab $n m4 [spx $n] 141.0
}

load ramp_core
select top cell
gds write $out/ramp_core.gds
# a caller that sets check keeps Magic open for its own rule check
if {[info exists check]} return
quit -noprompt
