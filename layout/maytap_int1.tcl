# MAYTAP integrator 1 layout

# amplifier devices, from xschem/maytap_ota.sch: name kind W L nf drain gate source body
set amplifier {
    MPD   pfet_01v8_lvt 20  1    4  ibias ibias vdd  vdd
    MPB1  pfet_01v8_lvt 20  1    4  vcmb  ibias vdd  vdd
    MPB2  pfet_01v8_lvt 20  1    4  vcn   ibias vdd  vdd
    MPC   pfet_01v8     2.5 1    1  vcp   vcp   vdd  vdd
    MPR   pfet_01v8     40  1    4  vtop  vtop  vdd  vdd
    MNR   nfet_01v8     10  1    2  vcmb  vcmb  vss  vss
    MNC   nfet_01v8     3   1    1  vcn   vcn   vck  vss
    MNB   nfet_01v8     10  1    2  vcp   vcmb  vss  vss
    MNT   nfet_01v8     10  1    2  vtop  vcmb  vss  vss
    MPT   pfet_01v8_lvt 300 1    60 tail  ibias vdd  vdd
    MIP   pfet_01v8_lvt 160 0.5  16 pairn inp   tail tail
    MIN   pfet_01v8_lvt 160 0.5  16 pairp inn   tail tail
    MKP   pfet_01v8_lvt 56  0.35 8  foldn vck   pairn tail
    MKN   pfet_01v8_lvt 56  0.35 8  foldp vck   pairp tail
    MTP   pfet_01v8     340 1    34 srcp  vtop  vdd  vdd
    MCPP  pfet_01v8     400 1.5  20 outp  vcp   srcp vdd
    MCNP  nfet_01v8     45  0.7  3  outp  vcn   foldp vss
    MSP   nfet_01v8     165 1    33 foldp ctrl  vss  vss
    MTN   pfet_01v8     340 1    34 srcn  vtop  vdd  vdd
    MCPN  pfet_01v8     400 1.5  20 outn  vcp   srcn vdd
    MCNN  nfet_01v8     45  0.7  3  outn  vcn   foldn vss
    MSN   nfet_01v8     165 1    33 foldn ctrl  vss  vss
}

# amplifier common-mode feedback: switch W (n, p), sense switch W, capacitor sides
set cmfb_switch {1 2 0.5}
set cmfb_side {6.92 4.85}
set tie_resistor {res_generic_m1 1 1}
set bias_resistor {res_high_po_0p35 0.35 17}

# capacitor network switches: top-plate W, segment W, bottom-plate W (n, p)
set switch_size {
    ca1  {1.5 1.5 3 6}
    cb   {5   3   8 16}
    cb1  {0.5 0.5 1 2}
    kick {1.5 -   2 4}
    trim {-   -   1 2}
}

# reset switches: output pair (n, p), summing nodes
set reset_size {2 4 2}
set inverter_size {0.42 0.84}

# capacitor grid inside its dummy ring
set columns 20
set rows 12

# routing pitches and margins (um)
set track_pitch 0.75
set lane_pitch 0.75
set top_lane_pitch 1.2
set device_gap 1.5
set row_gap 1.6

# amplifier ports as seen from the integrator
array set amplifier_net {ibias ib inp vgn inn vgp outp o1p outn o1n}

set ports {vdd vss vcm vcmi refp refn ib inp inn x2p x2n x1p x1n o1p o1n
    p1 p1b p2 p2b p1d p1db p2d p2db a1s a1sb a1z a1zb d1h d1hb d1l d1lb d1z d1zb dk dkb dkz dkzb rst
    en_a1_0 en_a1_1 en_a1_2 en_a1_3 en_b1_0 en_b1_1 en_b1_2 en_b1_3 en_cb_0 en_cb_1 en_cb_2 en_cb_3
    trim_0 trim_1 trim_2 trim_3 trim_4}

set root [file normalize [file join [file dirname [info script]] ..]]

# read the unit counts and sides of every capacitor array
set units {}
set handle [open $root/build/design/maytap_units.spice]
foreach line [split [read $handle] "\n"] {
    if {[regexp {^\.subckt maytap_(\S+)} $line -> array_name]} {dict set units $array_name {0 0}}
    if {[regexp {^XC\d+ .* W=([0-9.]+)} $line -> side]} {
        lassign [dict get $units $array_name] count
        dict set units $array_name [list [incr count] $side]
    }
}
close $handle

proc nm {value} {return [expr {round($value / 0.005)}]}

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# vias grow their metals by 10 units beyond the minimum box along the wire
proc via1 {x y} {
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    rect metal1 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
    rect metal2 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
}
proc via2 {x y} {
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    rect metal2 [expr {$x - 28}] [expr {$y - 38}] [expr {$x + 28}] [expr {$y + 38}]
    rect metal3 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
}
proc via4 {x y} {
    rect via4 [expr {$x - 118}] [expr {$y - 118}] [expr {$x + 118}] [expr {$y + 118}]
    rect metal5 [expr {$x - 160}] [expr {$y - 160}] [expr {$x + 160}] [expr {$y + 160}]
}
proc via3 {x y} {
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect metal3 [expr {$x - 42}] [expr {$y - 42}] [expr {$x + 42}] [expr {$y + 42}]
    rect metal4 [expr {$x - 42}] [expr {$y - 42}] [expr {$x + 42}] [expr {$y + 42}]
}

# start a clean cell
units internal
snap internal
drc off
foreach old [glob -nocomplain *.mag] {file delete $old}
load maytap_int1
cellname delete (UNNAMED)

# make one cell for each distinct device and read back its geometry
set cells {}
proc device_cell {kind args} {
    global cells
    set key [list $kind {*}$args]
    if {[dict exists $cells $key]} {return [dict get $cells $key]}
    set options {}

    # Gates are contacted on top only, so sources and drains can leave on metal 2 clear of them, and
    # the ring sides get metal 1 for the body tie. The MIM generator refuses a side under 2 um, but
    # the trim units are 1.43 um and capm.1 allows 1 um.
    if {[string match *fet* $kind]} {set options {botc 0 viagl 100 viagr 100}}
    if {[string match res_high* $kind]} {set options {viagl 100 viagr 100}}
    if {[string match cap_mim* $kind]} {set options {wmin 1.0 lmin 1.0}}
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind scratch {*}$args {*}$options
    set definition [instance list celldef scratch]
    select cell scratch
    delete
    dict set cells $key $definition
    return $definition
}

# group the rectangles of one layer of a cell into touching pieces
proc pieces {file layers} {
    set rects {}
    set layer ""
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lsearch $layers $layer] >= 0 && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rects [list $a $b $c $d]
        }
    }
    close $handle

    # merge until no two pieces touch
    set groups $rects
    set changed 1
    while {$changed} {
        set changed 0
        set out {}
        foreach g $groups {
            lassign $g x1 y1 x2 y2
            set hit -1
            for {set i 0} {$i < [llength $out]} {incr i} {
                lassign [lindex $out $i] ox1 oy1 ox2 oy2
                if {$x1 <= $ox2 && $ox1 <= $x2 && $y1 <= $oy2 && $oy1 <= $y2} {set hit $i; break}
            }
            if {$hit < 0} {
                lappend out $g
            } else {
                lset out $hit [list [expr {min($x1,$ox1)}] [expr {min($y1,$oy1)}] [expr {max($x2,$ox2)}] [expr {max($y2,$oy2)}]]
                set changed 1
            }
        }
        set groups $out
    }
    return [lsort -integer -index 0 $groups]
}

proc centre {r} {lassign $r x1 y1 x2 y2; return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]}

# terminals of a transistor: ring sides, source and drain strips, gate pads
proc fet_geometry {definition} {
    set all [pieces $definition.mag metal1]
    set ring [list [lindex $all 0] [lindex $all end]]
    set inner [lrange $all 1 end-1]
    set top [tcl::mathfunc::max {*}[lmap r $inner {lindex $r 3}]]
    set gates {}
    set strips {}
    foreach r $inner {
        if {[lindex $r 3] == $top} {lappend gates $r} else {lappend strips $r}
    }
    return [dict create ring $ring gates $gates strips $strips ring_top [lindex $ring 0 3]]
}

proc cap_geometry {definition} {
    set capm [lindex [pieces $definition.mag mimcap] 0]
    set tab [lindex [pieces $definition.mag via3] 0]
    set plate [lindex [pieces $definition.mag metal3] 0]
    return [dict create capm $capm tab $tab plate $plate]
}

proc res_geometry {definition} {
    set all [pieces $definition.mag metal1]
    if {[llength $all] > 2} {
        set ring [list [lindex $all 0] [lindex $all end]]
        set ends [lsort -integer -index 1 [lrange $all 1 end-1]]
    } else {
        set ring {}
        set ends [lsort -integer -index 1 $all]
    }
    return [dict create ring $ring ends $ends]
}

# device list: name kind parameters nets
set devices {}
proc fet {name kind w l nf drain gate source body} {
    global devices
    set definition [device_cell $kind w [expr {double($w) / $nf}] l $l nf $nf]
    lappend devices [dict create name $name kind fet cell $definition nets [list $drain $gate $source $body]]
}
proc cap {name side top bottom} {
    global devices
    set definition [device_cell cap_mim_m3_1 w $side l $side]
    lappend devices [dict create name $name kind cap cell $definition nets [list $top $bottom]]
}
proc res {name kind w l a b body} {
    global devices
    set definition [device_cell $kind w $w l $l]
    lappend devices [dict create name $name kind res cell $definition nets [list $a $b $body]]
}

# transmission gate from node to source, n gate g, p gate gb
proc gate_pair {name node g gb source wn wp} {
    fet ${name}n nfet_01v8_lvt $wn 0.15 1 $node $g $source vss
    fet ${name}p pfet_01v8_lvt $wp 0.35 1 $node $gb $source vdd
}

# one side of the capacitor network, listed from the outer edge inwards
proc network_side {side} {
    global switch_size reset_size
    set other [expr {$side eq "p" ? "n" : "p"}]
    set vg vg$side

    # trim bits
    lassign [dict get $switch_size trim] - - wn wp
    for {set bit 0} {$bit < 5} {incr bit} {
        set node trim${side}_b$bit
        gate_pair trim${side}${bit}_x $node trim_$bit trim_${bit}b x1$side $wn $wp
        gate_pair trim${side}${bit}_vcm $node trim_${bit}b trim_$bit vcm $wn $wp
    }

    # segmented arrays with their bottom-plate selections
    set bottoms [dict create \
        ca1 [list {a1s a1sb} in$side {a1z a1zb} vcm] \
        cb [list {p1d p1db} x2$other {p2d p2db} vcm] \
        cb1 [list {d1h d1hb} ref$side {d1l d1lb} ref$other {d1z d1zb} vcm]]
    foreach {array enable} {ca1 en_a1 cb en_cb cb1 en_b1} {
        lassign [dict get $switch_size $array] wtop wseg wn wp
        set top ${array}${side}_top
        fet ${array}${side}_hold nfet_01v8 $wtop 0.15 1 $top p1 vcmi vss
        fet ${array}${side}_sum nfet_01v8 $wtop 0.15 1 $top p2 $vg vss
        for {set k 1} {$k <= 4} {incr k} {
            set segment ${array}${side}_t$k
            fet ${array}${side}_on$k nfet_01v8 $wseg 0.15 1 $segment ${enable}_[expr {$k - 1}] $top vss
            fet ${array}${side}_off$k nfet_01v8 $wseg 0.15 1 $segment ${enable}_[expr {$k - 1}]b vcmi vss
        }
        foreach {gates source} [dict get $bottoms $array] {
            gate_pair ${array}${side}_$source ${array}${side}_bot {*}$gates $source $wn $wp
        }
    }

    # kick capacitor
    lassign [dict get $switch_size kick] wtop - wn wp
    fet kick${side}_hold nfet_01v8 $wtop 0.15 1 kick${side}_top p1 vcmi vss
    fet kick${side}_sum nfet_01v8 $wtop 0.15 1 kick${side}_top p2 $vg vss
    gate_pair kick${side}_ref kick${side}_bot dk dkb ref$side $wn $wp
    gate_pair kick${side}_vcm kick${side}_bot dkz dkzb vcm $wn $wp
}

proc inverters {names} {
    global inverter_size
    foreach name $names {
        fet inv_${name}n nfet_01v8 [lindex $inverter_size 0] 0.15 1 ${name}b $name vss vss
        fet inv_${name}p pfet_01v8 [lindex $inverter_size 1] 0.15 1 ${name}b $name vdd vdd
    }
}

# amplifier, with the input pair split into a common-centroid quad between dummies
proc amplifier_devices {} {
    global amplifier amplifier_net cmfb_switch cmfb_side tie_resistor bias_resistor
    foreach {name kind w l nf drain gate source body} $amplifier {
        set nets {}
        foreach net [list $drain $gate $source $body] {
            lappend nets [expr {[info exists amplifier_net($net)] ? $amplifier_net($net) : $net}]
        }
        dict set table $name [list $kind $w $l $nf {*}$nets]
    }
    proc from_table {table name {suffix ""} {share 1}} {
        lassign [dict get $table $name] kind w l nf drain gate source body
        fet $name$suffix $kind [expr {$w / $share}] $l [expr {$nf / $share}] $drain $gate $source $body
    }

    # bias
    foreach name {MPT MPD MPB1 MPB2 MPC MPR MNR MNC MNB MNT} {from_table $table $name}
    res RCK {*}$bias_resistor vss vck vss
    res RTIE {*}$tie_resistor ctrl cmfb {}

    # p output branch and its common-mode feedback
    lassign $cmfb_switch wn wp wsense
    lassign $cmfb_side wfeedback wsample
    foreach {branch sample hold} {a p2 p1 b p1 p2} {
        fet MO${branch}PN nfet_01v8_lvt $wn 0.15 1 o1p $sample s${branch}p vss
        fet MO${branch}PP pfet_01v8_lvt $wp 0.35 1 s${branch}p ${sample}b o1p vdd
        fet MV${branch}PN nfet_01v8_lvt $wn 0.15 1 vcm $hold s${branch}p vss
        fet MV${branch}PP pfet_01v8_lvt $wp 0.35 1 s${branch}p ${hold}b vcm vdd
        fet MF${branch}P nfet_01v8_lvt $wsense 0.15 1 cmfb $sample t${branch}p vss
        fet MR${branch}P nfet_01v8_lvt $wsense 0.15 1 vcmb $hold t${branch}p vss
        cap CS${branch}P $wsample t${branch}p s${branch}p
    }
    foreach name {MSP MCNP MCPP MTP} {from_table $table $name}
    cap CCP $wfeedback cmfb o1p
    from_table $table MKP

    # input quad
    lassign [dict get $table MIP] kind w l nf
    set half [expr {$nf / 4}]
    fet DUMMYL $kind [expr {$w / $nf * $half}] $l $half tail tail tail tail
    from_table $table MIP a 2
    from_table $table MIN a 2
    from_table $table MIN b 2
    from_table $table MIP b 2
    fet DUMMYR $kind [expr {$w / $nf * $half}] $l $half tail tail tail tail

    # n output branch and its common-mode feedback
    from_table $table MKN
    cap CCN $wfeedback cmfb o1n
    foreach name {MTN MCPN MCNN MSN} {from_table $table $name}
    foreach {branch sample hold} {a p2 p1 b p1 p2} {
        cap CS${branch}N $wsample t${branch}n s${branch}n
        fet MR${branch}N nfet_01v8_lvt $wsense 0.15 1 vcmb $hold t${branch}n vss
        fet MF${branch}N nfet_01v8_lvt $wsense 0.15 1 cmfb $sample t${branch}n vss
        fet MV${branch}NP pfet_01v8_lvt $wp 0.35 1 s${branch}n ${hold}b vcm vdd
        fet MV${branch}NN nfet_01v8_lvt $wn 0.15 1 vcm $hold s${branch}n vss
        fet MO${branch}NP pfet_01v8_lvt $wp 0.35 1 s${branch}n ${sample}b o1n vdd
        fet MO${branch}NN nfet_01v8_lvt $wn 0.15 1 o1n $sample s${branch}n vss
    }
}

# keep the switches on the outputs and then those on the summing nodes next to the amplifier, so that
# their tracks stay short
proc innermost {list} {
    set outer {}
    set output {}
    set summing {}
    foreach device $list {
        set name [dict get $device name]
        if {[string match *_sum $name] || $name eq "reset_vg"} {
            lappend summing $device
        } elseif {[string match trim* $name] || [string match reset_* $name]} {
            lappend output $device
        } else {
            lappend outer $device
        }
    }
    return [concat $outer $output $summing]
}

# list the row: p network, amplifier, n network mirrored
puts "layout: generating the devices"
set devices {}
inverters {en_a1_0 en_a1_1 en_a1_2 en_a1_3 en_cb_0 en_cb_1 en_cb_2 en_cb_3}
network_side p
set left [innermost $devices]

# Place the reset switches beside the input quad, under the grid tracks of the summing nodes, so that
# neither the summing-node nor the output tracks have to cross the whole row for them.
set devices {}
amplifier_devices
set amplifier_row $devices
set devices {}
lassign $reset_size wn wp wvg
fet reset_x1n nfet_01v8_lvt $wn 0.15 1 x1p rst x1n vss
fet reset_vg nfet_01v8 $wvg 0.15 1 vgp rst vgn vss
set left_resets $devices
set devices {}
fet reset_x1p pfet_01v8_lvt $wp 0.35 1 x1p rstb x1n vdd
set names [lmap device $amplifier_row {dict get $device name}]
set first [lsearch -exact $names DUMMYL]
set last [lsearch -exact $names DUMMYR]
set middle [concat [lrange $amplifier_row 0 [expr {$first - 1}]] $left_resets \
    [lrange $amplifier_row $first $last] $devices [lrange $amplifier_row [expr {$last + 1}] end]]

set devices {}
inverters {en_b1_0 en_b1_1 en_b1_2 en_b1_3 trim_0 trim_1 trim_2 trim_3 trim_4 rst}
network_side n
set right [lreverse [innermost $devices]]

# capacitor units of the grid: array name, top net, bottom net for each side
set grid_arrays {}
foreach side {p n} {
    dict lappend grid_arrays ci1 [list vg$side x1$side]
    for {set bit 4} {$bit >= 0} {incr bit -1} {dict lappend grid_arrays trim$bit [list vg$side trim${side}_b$bit]}
    dict lappend grid_arrays kick [list kick${side}_top kick${side}_bot]
    foreach array {ca1 cb cb1} {
        for {set k 1} {$k <= 4} {incr k} {dict lappend grid_arrays ${array}_s$k [list ${array}${side}_t$k ${array}${side}_bot]}
    }
}

set unit_cell [device_cell cap_mim_m3_1 w [lindex [dict get $units ci1] 1] l [lindex [dict get $units ci1] 1]]
set trim_cell [device_cell cap_mim_m3_1 w [lindex [dict get $units trim0] 1] l [lindex [dict get $units trim0] 1]]

# write the generated cells once so that their geometry can be read back
writeall force
set geometry {}
dict for {key definition} $cells {
    switch -glob [lindex $key 0] {
        *fet* {dict set geometry $definition [fet_geometry $definition]}
        cap* {dict set geometry $definition [cap_geometry $definition]}
        res* {dict set geometry $definition [res_geometry $definition]}
    }
    box 0 0 0 0
    getcell $definition child 0 0 parent 0 0
    identify probe
    select cell probe
    dict set geometry $definition extent [box values]
    delete
}

# place a device with its lower left corner at x y and list its terminals as {net x y layer}
set terminals {}
set row_top 0
proc place {device x y {flip 1}} {
    global geometry terminals row_top
    set definition [dict get $device cell]
    set shape [dict get $geometry $definition]
    lassign [dict get $shape extent] ex1 ey1 ex2 ey2
    set ox [expr {$flip > 0 ? $x - $ex1 : $x + $ex2}]
    set oy [expr {$y - $ey1}]
    box 0 0 0 0
    getcell $definition {*}[expr {$flip < 0 ? "h" : ""}] child 0 0 parent $ox $oy
    identify [dict get $device name]
    set nets [dict get $device nets]
    set top [expr {$oy + $ey2}]
    switch [dict get $device kind] {
        fet {
            lassign $nets drain gate source body
            lassign [centre [lindex [dict get $shape ring] 0]] rx ry
            via1 [expr {$ox + $flip * $rx}] [expr {$oy + $ry}]
            lappend terminals [list $body [expr {$ox + $flip * $rx}] [expr {$oy + $ry}] m2]
            set index 0
            foreach strip [dict get $shape strips] {
                lassign [centre $strip] sx sy
                via1 [expr {$ox + $flip * $sx}] [expr {$oy + $sy}]
                lappend terminals [list [expr {$index % 2 ? $drain : $source}] [expr {$ox + $flip * $sx}] [expr {$oy + $sy}] m2]
                incr index
            }

            # join the gate pads and lift them over the ring, clear of the last strip
            set gates [dict get $shape gates]
            lassign [lindex $gates 0] gx1 gy1
            lassign [lindex $gates end] - - gx2 gy2
            rect metal1 [expr {$ox + $flip * $gx1}] [expr {$oy + $gy1}] [expr {$ox + $flip * $gx2}] [expr {$oy + $gy2}]
            set riser [lindex [centre [lindex $gates end]] 0]
            set last [lindex [centre [lindex [dict get $shape strips] end]] 0]
            set jog [expr {$oy + [dict get $shape ring_top] + 80}]
            set gx [expr {$ox + $flip * ($last + 90)}]
            rect metal1 [expr {$ox + $flip * $riser - 23}] [expr {$oy + $gy1}] [expr {$ox + $flip * $riser + 23}] [expr {$jog + 30}]
            rect metal1 [expr {$ox + $flip * ($riser - 23)}] [expr {$jog - 30}] [expr {$gx + $flip * 26}] [expr {$jog + 30}]
            via1 $gx $jog
            lappend terminals [list $gate $gx $jog m2]
            set top [expr {max($top, $jog + 40)}]
        }
        cap {
            lassign $nets upper lower
            lassign [centre [dict get $shape capm]] cx cy
            lappend terminals [list $upper [expr {$ox + $flip * $cx}] [expr {$oy + $cy}] m4]
            set vx [expr {([lindex [dict get $shape capm] 2] + [lindex [dict get $shape tab] 0]) / 2}]
            via2 [expr {$ox + $flip * $vx}] [expr {$oy + $cy}]
            lappend terminals [list $lower [expr {$ox + $flip * $vx}] [expr {$oy + $cy}] m2]
        }
        res {
            # Both ends sit on one column, so the lower end's stub steps aside to clear the upper via.
            # Each via stays on the end's outer edge, off the resistor body.
            lassign $nets first second body
            lassign [dict get $shape ends] low high
            lassign [centre $high] hx hy
            set hy [expr {min($hy, [lindex $high 3] - 21)}]
            via1 [expr {$ox + $flip * $hx}] [expr {$oy + $hy}]
            lappend terminals [list $second [expr {$ox + $flip * $hx}] [expr {$oy + $hy}] m2]
            lassign [centre $low] lx ly
            set ly [expr {max($ly, [lindex $low 1] + 21)}]
            via1 [expr {$ox + $flip * $lx}] [expr {$oy + $ly}]
            rect metal2 [expr {$ox + $flip * ($lx - 26)}] [expr {$oy + $ly - 26}] [expr {$ox + $flip * ($lx + 116)}] [expr {$oy + $ly + 26}]
            lappend terminals [list $first [expr {$ox + $flip * ($lx + 90)}] [expr {$oy + $ly}] m2]
            if {$body ne ""} {
                lassign [centre [lindex [dict get $shape ring] 0]] rx ry
                via1 [expr {$ox + $flip * $rx}] [expr {$oy + $ry}]
                lappend terminals [list $body [expr {$ox + $flip * $rx}] [expr {$oy + $ry}] m2]
            }
        }
    }
    set row_top [expr {max($row_top, $top)}]
    return [expr {$ex2 - $ex1}]
}

# place the amplifier about the axis, its right half flipped
puts "layout: placing [dict size $cells] generated cells"
set widths 0
foreach device $middle {
    set extent [dict get $geometry [dict get $device cell] extent]
    incr widths [expr {[lindex $extent 2] - [lindex $extent 0] + [nm $device_gap]}]
}
set x [expr {-$widths / 2}]
foreach device $middle {
    set extent [dict get $geometry [dict get $device cell] extent]
    set width [expr {[lindex $extent 2] - [lindex $extent 0]}]
    place $device $x 0 [expr {$x + $width / 2 > 0 ? -1 : 1}]
    incr x [expr {$width + [nm $device_gap]}]
}
set amplifier_edge [expr {$widths / 2}]

# capacitor grid pitch, with room beside each column for a lane per row, or for seven top-plate lanes
# past the via 4 of each unit
set unit_shape [dict get $geometry $unit_cell]
lassign [dict get $unit_shape plate] px1 py1 px2 py2
set top_pitch [nm $top_lane_pitch]
set lane_width [expr {max($rows * [nm $lane_pitch], 9 * $top_pitch) + [nm 1.6]}]
set pitch_x [expr {$px2 - $px1 + $lane_width}]
set pitch_y [expr {$py2 - $py1 + [nm $row_gap]}]
set grid_half [expr {($columns + 2) * $pitch_x / 2}]

# switches beyond both the amplifier and the grid
set edge [expr {max($amplifier_edge, $grid_half) + [nm 8]}]
set x [expr {-$edge}]
foreach device [lreverse $left] {
    set extent [dict get $geometry [dict get $device cell] extent]
    set width [expr {[lindex $extent 2] - [lindex $extent 0]}]
    incr x [expr {-$width}]
    place $device $x 0
    incr x [expr {-[nm $device_gap]}]
}
set x $edge
foreach device $right {incr x [expr {[place $device $x 0 -1] + [nm $device_gap]}]}

# quads of grid positions, nearest the centre first
set quads {}
for {set i 0} {$i < $columns / 2} {incr i} {
    for {set j 0} {$j < $rows / 2} {incr j} {
        set distance [expr {hypot($columns / 2.0 - $i - 0.5, ($rows / 2.0 - $j - 0.5) * $pitch_y / $pitch_x)}]
        lappend quads [list $distance $i $j]
    }
}
set quads [lsort -real -index 0 $quads]

# give each array unit pairs mirrored about the axis and quads about the centre
set slots {}
set spare {}
set next 0
proc take_quad {} {
    global quads next columns rows
    lassign [lindex $quads $next] - i j
    incr next
    set ii [expr {$columns - 1 - $i}]
    set jj [expr {$rows - 1 - $j}]
    return [list [list $i $j] [list $ii $j] [list $ii $jj] [list $i $jj]]
}
dict for {array sides} $grid_arrays {
    lassign $sides pnets nnets
    set count [lindex [dict get $units $array] 0]
    set cell [expr {[string match trim* $array] ? $trim_cell : $unit_cell}]
    while {$count >= 2} {
        lassign [take_quad] a b c d
        lappend slots [list $a $cell $pnets] [list $c $cell $pnets] [list $b $cell $nnets] [list $d $cell $nnets]
        incr count -2
    }
    if {$count == 1} {
        if {[llength $spare]} {
            lassign $spare a b
            set spare {}
        } else {
            lassign [take_quad] a b c d
            set spare [list $d $c]
        }
        lappend slots [list $a $cell $pnets] [list $b $cell $nnets]
    }
}
# inner spares are tied to vcmi through lanes of their own
foreach position $spare {lappend slots [list $position $unit_cell {vcmi vcmi}]}
while {$next < [llength $quads]} {foreach position [take_quad] {lappend slots [list $position $unit_cell {vcmi vcmi}]}}
for {set i -1} {$i <= $columns} {incr i} {
    foreach j [list -1 $rows] {lappend slots [list [list $i $j] $unit_cell {}]}
}
for {set j 0} {$j < $rows} {incr j} {
    foreach i [list -1 $columns] {lappend slots [list [list $i $j] $unit_cell {}]}
}

# Bus tracks, from the grid down: the summing nodes' grid tracks between the references and vcmi, the
# grid bottoms and tops, the shared nets, the summing nodes' device tracks, the clocks and controls, the
# switched top plates, the amplifier's own nets, its outputs and the network outputs' device tracks. The
# switched top plates join the summing nodes while integrating, so their stubs are kept as short as the
# amplifier's. Each summing node and network output has a grid track and a device track, so that neither
# its lanes nor its stubs cross the bus. An empty track on each side of them cuts their coupling.
set controls {}
foreach net [lrange $ports 15 end] {lappend controls $net}
foreach net {rst en_a1_0 en_a1_1 en_a1_2 en_a1_3 en_b1_0 en_b1_1 en_b1_2 en_b1_3 en_cb_0 en_cb_1 en_cb_2 en_cb_3 trim_0 trim_1 trim_2 trim_3 trim_4} {
    lappend controls ${net}b
}
set order {refp gap vgp.grid gap vcmi gap vgn.grid gap refn}
foreach side {p n} {
    foreach net [list trim${side}_b0 trim${side}_b1 trim${side}_b2 trim${side}_b3 trim${side}_b4 gap x1$side.grid gap] {lappend order $net}
}
foreach slot $slots {
    set nets [lindex $slot 2]
    if {[llength $nets] && [lindex $nets 1] ni {x1p x1n} && [lsearch $order [lindex $nets 1]] < 0} {lappend order [lindex $nets 1]}
}
foreach slot $slots {
    set nets [lindex $slot 2]
    if {[llength $nets] && [lindex $nets 0] ni {vgp vgn} && [lsearch $order [lindex $nets 0]] < 0} {lappend order [lindex $nets 0]}
}
set quiet {gap vgp vgn gap}
set low {gap o1p o1n gap}
lappend order vdd

# keep the switched top plates and the amplifier's own nets under the controls
foreach terminal $terminals {
    lassign $terminal net x
    if {abs($x) > $amplifier_edge} {set outside($net) 1}
}
set inner {}
set switched {}
foreach terminal $terminals {
    set net [lindex $terminal 0]
    if {[lsearch $order $net] >= 0 || [lsearch $controls $net] >= 0 || $net in $quiet || $net in $low || $net in {x1p x1n}} continue
    if {[string match *_top $net]} {
        if {$net ni $switched} {lappend switched $net}
    } elseif {[info exists outside($net)]} {
        lappend order $net
    } elseif {$net ni $inner} {
        lappend inner $net
    }
}
lappend order {*}$quiet {*}$controls gap {*}$switched {*}$inner {*}$low x1p x1n
set bus_bottom [expr {$row_top + [nm 2.5]}]
set bus_top [expr {$bus_bottom + ([llength $order] - 1) * [nm $track_pitch]}]
set index 0
foreach net $order {
    set track($net) [expr {$bus_top - $index * [nm $track_pitch]}]
    incr index
}
set order [lsearch -all -inline -not -exact $order gap]

# The devices under the grid reach the grid tracks on stubs as high as the lane drops, so no metal-2 lane
# may drop where such a stub rises.
set high_stubs {}
foreach terminal $terminals {
    lassign $terminal net x
    if {$net in {vgp vgn x1p x1n} && abs($x) < $amplifier_edge} {lappend high_stubs $x}
}

# grid units with their lanes, each row on its own lane so that no stub crosses a lane still in use
set grid_bottom [expr {$bus_top + [nm 3]}]
set drops {}
foreach slot $slots {
    lassign $slot position cell nets
    lassign $position i j
    set shape [dict get $geometry $cell]
    lassign [dict get $shape plate] qx1 qy1 qx2 qy2
    set x [expr {round(($i - ($columns - 1) / 2.0) * $pitch_x)}]
    set y [expr {$grid_bottom + ($j + 1) * $pitch_y + ($py2 - $py1) / 2}]

    # flip the right half, so that its units and lanes mirror the left half's
    set flip [expr {$i >= $columns / 2 ? -1 : 1}]
    set ox [expr {$x - $flip * ($qx1 + $qx2) / 2}]
    set oy [expr {$y - ($qy1 + $qy2) / 2}]
    box 0 0 0 0
    getcell $cell {*}[expr {$flip < 0 ? "h" : ""}] child 0 0 parent $ox $oy
    lassign [centre [dict get $shape capm]] cx cy
    lassign [centre [dict get $shape tab]] tx ty
    set cx [expr {$ox + $flip * $cx}]
    set cy [expr {$oy + $cy}]
    if {![llength $nets]} {
        rect metal4 $cx [expr {$cy - 30}] [expr {$ox + $flip * $tx}] [expr {$cy + 30}]
        via4 $cx $cy
        set dummy($i,$j) [list $cx $cy]
        continue
    }
    lassign $nets upper lower
    set side_x [expr {$x - $flip * (($px2 - $px1) / 2 + [nm 0.8])}]

    # Bottom plate: via 2 inside its metal 3, then under the other lanes on metal 1 to the one metal-2
    # lane of its net in this column. The lane after each network output's stays empty, so that x1p and
    # x1n never run side by side.
    if {![info exists bottom_lane($i,$lower)]} {
        set taken [expr {[info exists bottom_count($i)] ? $bottom_count($i) : 0}]
        while {[lsearch -exact [lmap stub $high_stubs {expr {abs($stub - ($side_x - $flip * $taken * [nm $lane_pitch])) < 120}}] 1] >= 0} {
            incr taken
        }
        if {$taken * [nm $lane_pitch] > $lane_width - [nm 2.4]} {error "column $i has more bottom-plate nets than its lanes hold"}
        set bottom_lane($i,$lower) [expr {$side_x - $flip * $taken * [nm $lane_pitch]}]
        set bottom_end($i,$lower) $cy
        set bottom_count($i) [expr {$taken + ($lower in {x1p x1n} ? 2 : 1)}]
    }
    set lane $bottom_lane($i,$lower)
    set bottom_end($i,$lower) [expr {max($bottom_end($i,$lower), $cy)}]
    set vx [expr {$ox + $flip * ([lindex [dict get $shape capm] 2] + [lindex [dict get $shape tab] 0]) / 2}]
    via2 $vx $cy
    via1 $vx $cy
    rect metal1 [expr {$lane - 26}] [expr {$cy - 26}] $vx [expr {$cy + 26}]
    via1 $lane $cy

    # Top plate: metal 4 to a via 4 beside the unit, then over the other lanes on metal 5 to the one lane
    # of its net in this column. A via 4 over the plate would cut the MIM contact under it. The lane after
    # each summing node's stays empty, as for the outputs.
    if {![info exists top_lane($i,$upper)]} {
        set taken [expr {[info exists top_count($i)] ? $top_count($i) : 0}]
        set top_lane($i,$upper) [expr {$side_x - $flip * ($taken + 2) * $top_pitch}]
        set top_end($i,$upper) $cy
        set top_count($i) [expr {$taken + ($upper in {vgp vgn} ? 2 : 1)}]
    }
    set lx $top_lane($i,$upper)
    set top_end($i,$upper) [expr {max($top_end($i,$upper), $cy)}]
    rect metal4 $side_x [expr {$cy - 30}] $cx [expr {$cy + 30}]
    foreach px [list $side_x $lx] {
        rect metal4 [expr {$px - 118}] [expr {$cy - 118}] [expr {$px + 118}] [expr {$cy + 118}]
        via4 $px $cy
    }
    rect metal5 $side_x [expr {$cy - 160}] $lx [expr {$cy + 160}]
}
foreach key [array names top_lane] {
    lassign [split $key ,] i net
    if {abs($top_lane($key) - round(($i - ($columns - 1) / 2.0) * $pitch_x)) + 118 > ($px2 - $px1) / 2 + $lane_width - [nm 0.6]} {
        error "column $i has more top-plate nets than its lanes hold"
    }
    lappend drops [list $net $top_lane($key) $top_end($key) m4]
}
foreach key [array names bottom_lane] {
    lassign [split $key ,] i net
    lappend drops [list $net $bottom_lane($key) $bottom_end($key) m2]
}

# tie the ring of dummies to vss on metal 5, so that none floats in the extracted netlist
lassign $dummy(-1,-1) ring_left ring_bottom
lassign $dummy($columns,$rows) ring_right ring_top
foreach y [list $ring_bottom $ring_top] {rect metal5 [expr {$ring_left - 160}] [expr {$y - 160}] [expr {$ring_right + 160}] [expr {$y + 160}]}
foreach x [list $ring_left $ring_right] {rect metal5 [expr {$x - 160}] [expr {$ring_bottom - 160}] [expr {$x + 160}] [expr {$ring_top + 160}]}
set ty $track(vss)
rect metal5 [expr {$ring_left - 160}] $ty [expr {$ring_left + 160}] $ring_bottom
via4 $ring_left $ty
via3 $ring_left $ty
rect metal4 [expr {$ring_left - 118}] [expr {$ty - 118}] [expr {$ring_left + 118}] [expr {$ty + 118}]
lappend reach(vss) $ring_left

# wires from every terminal to its track
puts "layout: routing [llength $terminals] device terminals and [llength $drops] lanes"
foreach terminal $terminals {
    lassign $terminal net x y layer

    # the devices under the grid reach the summing nodes and outputs on their grid tracks
    if {$net in {vgp vgn x1p x1n} && abs($x) < $amplifier_edge} {set net $net.grid}
    set ty $track($net)
    if {$layer eq "m2"} {
        rect metal2 [expr {$x - 26}] $y [expr {$x + 26}] $ty
        via2 $x $ty
    } else {
        rect metal4 [expr {$x - 30}] $y [expr {$x + 30}] $ty
        via3 $x $ty
    }
    lappend reach($net) $x
}
foreach drop $drops {
    lassign $drop net x y layer
    if {$net in {vgp vgn x1p x1n}} {set net $net.grid}
    set ty $track($net)
    if {$layer eq "m2"} {
        rect metal2 [expr {$x - 26}] $ty [expr {$x + 26}] [expr {$y + 26}]
        via2 $x $ty
    } else {
        rect metal4 [expr {$x - 30}] $ty [expr {$x + 30}] [expr {$y + 30}]
        via3 $x $ty
    }
    lappend reach($net) $x
}
# join the two tracks of each summing node and output beside the amplifier, where no stub runs
foreach {net side offset} {vgp -1 6 vgn 1 6 x1p -1 2 x1n 1 2} {
    set x [expr {$side * ($edge - [nm $offset])}]
    rect metal2 [expr {$x - 26}] $track($net) [expr {$x + 26}] $track($net.grid)
    via2 $x $track($net)
    via2 $x $track($net.grid)
    lappend reach($net) $x
    lappend reach($net.grid) $x
}
foreach net $order {
    set xs [lsort -integer $reach($net)]
    set x1 [expr {[lindex $xs 0] - 60}]
    set x2 [expr {[lindex $xs end] + 60}]
    rect metal3 $x1 [expr {$track($net) - 42}] $x2 [expr {$track($net) + 42}]
    set start($net) $x1
}

# ports on their tracks, in the schematic's order
set number 1
foreach net $ports {
    box $start($net) [expr {$track($net) - 42}] [expr {$start($net) + 60}] [expr {$track($net) + 42}]
    label $net c metal3
    port make $number
    incr number
}

select top cell
writeall force
gds write maytap_int1
puts "layout: [expr {[llength $left] + [llength $middle] + [llength $right]}] devices in the row, [llength $slots] grid units, [llength $order] tracks"
quit -noprompt
