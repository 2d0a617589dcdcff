units microns
snap internal
drc off
locking disable

set root [pwd]
file delete -force build/mag
file mkdir build/gds build/mag
cd build/mag

# shapes

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# a via cut of 0.2 um in the kit's contact type, with 0.29 um pads of both metals (endcap 0.045 all round)
proc via {n x y} {
    set lo [lindex {- m1 m2 m3 m4} $n]
    set hi [lindex {- m2 m3 m4 m5} $n]
    rect $lo [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}]
    rect $hi [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}]
    rect via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# a vertical wire of width w centred on x
proc vwire {layer x y1 y2 {w 0.2}} {
    rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2
}

# cell frame

# begin a cell: the row's base line is y = 0, its tallest finger h um; nets below and above in order
proc cell_begin {name h south north} {
    global C
    array unset C
    load $name
    box values 0 0 0 0
    select top cell
    delete
    set C(name) $name
    set C(x) 0.0
    set C(h) $h
    set C(padS) -0.75                      ;# source/drain pads, below the poly end caps
    set C(padG) [expr {$h + 0.95}]         ;# gate pads, above the gate contact bar
    # tracks 0.24 um wide at 0.55 um pitch; a net written NET=W gets a W um track (the anode strap), and nets
    # written A/B share one lane, which cell_end checks
    foreach side {S N} list [list $south $north] y [list -1.58 [expr {$h + 1.78}]] sign {-1 1} {
        set wl 0.0
        foreach lane $list {
            set wt 0.24
            foreach item [split $lane /] {
                lassign [split $item =] net w
                if {$w ne ""} { set wt [expr {max($wt, $w)}] }
            }
            set y [expr {$y + $sign * ($wl/2.0 + 0.31 + $wt/2.0)}]
            foreach item [split $lane /] {
                lassign [split $item =] net w
                set C(y,$side,$net) $y
                set C(w,$side,$net) [expr {$w eq "" ? 0.24 : $w}]
                lappend C(lane,$side,$y) $net
            }
            set wl $wt
        }
    }
}

# note that a track reaches x
proc reach {side net x} {
    global C
    if {![info exists C(y,$side,$net)]} { error "$C(name): net $net has no track [expr {$side eq {S} ? {below} : {above}}]" }
    if {![info exists C(x1,$side,$net)]} {
        set C(x1,$side,$net) $x
        set C(x2,$side,$net) $x
    }
    set C(x1,$side,$net) [expr {min($C(x1,$side,$net), $x)}]
    set C(x2,$side,$net) [expr {max($C(x2,$side,$net), $x)}]
}

# a Metal2 drop from a pad at (x, y) to the net's track, with its via2 on the track
proc drop {side net x y} {
    global C
    reach $side $net $x
    set yt $C(y,$side,$net)
    vwire m2 $x $y $yt
    if {$C(w,$side,$net) < 0.8} {
        via 2 $x $yt
        return
    }
    # two cuts into a strap, their pads merged
    rect m2 [expr {$x - 0.145}] [expr {$yt - 0.355}] [expr {$x + 0.145}] [expr {$yt + 0.355}]
    via 2 $x [expr {$yt - 0.21}]
    via 2 $x [expr {$yt + 0.21}]
}

# devices

# one transistor from the kit's generator, its bounding box starting at the cell's cursor, its diffusion
# bottom on the base line; nets is {D net G net S net}; w is the width of one finger; extra holds
# generator parameters or rule values that override the kit's for this device
proc mos {name type w l nf nets {gap 0.6} {extra {}}} {
    global C
    box values $C(x) 0 $C(x) 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 topc 1 botc 0 conn_gates 1 doports 1 \
        viasrc 0 viadrn 0 viagate 0 {*}$extra
    set def [instance list celldef $name]
    load $def
    select top cell
    set cb [box values]
    foreach lab [expr {$nf == 1 ? {D S G} : {D0 S1 G}}] key {d s g} {
        findlabel $lab
        set p($key) [lrange [box values] 0 1]
    }
    # the generator's own port labels would name the cell's nets after fingers: the cell labels its own
    box values {*}$cb
    erase labels
    load $C(name)
    # move the finger bottoms onto the base line
    set yc [lindex $p(d) 1]
    set dy [expr {-($yc - $w/2.0 - [lindex $cb 1])}]
    select cell $name
    move n $dy
    select clear
    set ox [expr {$C(x) - [lindex $cb 0]}]
    set oy [expr {$dy - [lindex $cb 1]}]
    set x0 [expr {[lindex $p(d) 0] + $ox}]
    set pitch [expr {[lindex $p(s) 0] - [lindex $p(d) 0]}]
    set ymid [expr {$w/2.0}]
    # source and drain fingers: Metal1 down past the poly end caps, via1, Metal2 to the track
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k*$pitch}]
        set net [dict get $nets [expr {$k % 2 ? {S} : {D}}]]
        vwire m1 $x $C(padS) $ymid 0.26
        via 1 $x $C(padS)
        drop S $net $x $C(padS)
    }
    # gate: Metal1 riser from the first gate contact, via1, Metal2 up to the track
    set xg [expr {[lindex $p(g) 0] + $ox}]
    set yg [expr {[lindex $p(g) 1] + $oy}]
    vwire m1 $xg $yg $C(padG) 0.2
    via 1 $xg $C(padG)
    drop N [dict get $nets G] $xg $C(padG)
    set C(x) [expr {$C(x) + [lindex $cb 2] - [lindex $cb 0] + $gap}]
    return $name
}

# leave room on the row
proc skip {dx} {
    global C
    set C(x) [expr {$C(x) + $dx}]
}

# wells and ties

# a tie column at the cursor: kind ptap (substrate or isolated p-well) or ntap (n-well), tied to net below
proc tie {kind net} {
    global C
    set x1 $C(x)
    set x2 [expr {$x1 + 0.36}]
    set d [expr {$kind eq "ptap" ? "psubdiff" : "nsubdiff"}]
    rect $d $x1 -0.2 $x2 [expr {$C(h) + 0.2}]
    rect ${d}cont [expr {$x1+0.1}] -0.1 [expr {$x2-0.1}] [expr {$C(h) + 0.1}]
    rect m1 [expr {$x1+0.05}] $C(padS) [expr {$x2-0.05}] [expr {$C(h) + 0.15}]
    set xm [expr {($x1+$x2)/2}]
    via 1 $xm $C(padS)
    drop S $net $xm $C(padS)
    set C(x) [expr {$x2 + 0.6}]
}

# a contacted tap ring 0.36 um wide whose outer edge is the box a lo b hi, tied to net at its lower corners
proc tapring {kind net a lo b hi} {
    set d [expr {$kind eq "ptap" ? "psubdiff" : "nsubdiff"}]
    foreach {xa ya xb yb} [list $a $lo $b [expr {$lo + 0.36}]  $a [expr {$hi - 0.36}] $b $hi \
                               $a $lo [expr {$a + 0.36}] $hi  [expr {$b - 0.36}] $lo $b $hi] {
        rect $d $xa $ya $xb $yb
        rect ${d}cont [expr {$xa+0.1}] [expr {$ya+0.1}] [expr {$xb-0.1}] [expr {$yb-0.1}]
        rect m1 [expr {$xa+0.05}] [expr {$ya+0.05}] [expr {$xb-0.05}] [expr {$yb-0.05}]
    }
    foreach xm [list [expr {$a + 0.18}] [expr {$b - 0.18}]] {
        via 1 $xm [expr {$lo + 0.18}]
        drop S $net $xm [expr {$lo + 0.18}]
    }
}

# a guard ring round the row from x1 to x2 (a p-tap ring, or an n-tap ring in its own n-well)
proc ring {kind net x1 x2} {
    global C
    set a [expr {$x1 - 0.96}]
    set b [expr {$x2 + 0.96}]
    set lo [expr {$C(padS) - 0.66}]
    set hi [expr {$C(padG) + 0.66}]
    tapring $kind $net $a $lo $b $hi
    if {$kind eq "ntap"} {
        rect nwell [expr {$a - 0.31}] [expr {$lo - 0.31}] [expr {$b + 0.31}] [expr {$hi + 0.31}]
    }
}

# an n-well over the row from x1 to x2 (pMOS and their n-tap)
proc nwell {x1 x2} {
    global C
    rect nwell [expr {$x1 - 0.4}] -0.5 [expr {$x2 + 0.4}] [expr {$C(h) + 0.65}]
}

# an isolated p-well (the schematic's isolbox) over the row from x1 to x2: a deep n-well 1.9 um round
# the active, closed by an n-well ring 1.2 um wide that overlaps it by 0.8 um, with an n-tap ring tied
# to net; the pads stay inside
proc isowell {x1 x2 net {well vql} {substrate vss}} {
    global C
    set a [expr {$x1 - 1.9}]
    set b [expr {$x2 + 1.9}]
    set lo [expr {$C(padS) - 1.2}]
    set hi [expr {$C(padG) + 1.2}]
    rect dnwell $a $lo $b $hi
    foreach {xa ya xb yb} [list $a $lo $b [expr {$lo + 0.8}]  $a [expr {$hi - 0.8}] $b $hi \
                               $a $lo [expr {$a + 0.8}] $hi  [expr {$b - 0.8}] $lo $b $hi] {
        rect nwell [expr {$xa - 0.4}] [expr {$ya - 0.4}] [expr {$xb + 0.4}] [expr {$yb + 0.4}]
    }
    tapring ntap $net [expr {$a - 0.02}] [expr {$lo - 0.02}] [expr {$b + 0.02}] [expr {$hi + 0.02}]
    # Magic joins the nMOS bodies to the p-tap only through a drawn p-well
    rect pwell [expr {$a + 0.8}] [expr {$lo + 0.8}] [expr {$b - 0.8}] [expr {$hi - 0.8}]
    lappend C(isolbox) [list $well $net $substrate [expr {$b - $a}] [expr {$hi - $lo}]]
}

# finishing

# paint every track, join nets across the row with Metal4 at the given x, label the ports
proc cell_end {joins ports} {
    global C root
    foreach {net x} $joins {
        reach S $net $x
        reach N $net $x
        via 3 $x $C(y,S,$net)
        via 3 $x $C(y,N,$net)
        vwire m4 $x $C(y,S,$net) $C(y,N,$net) 0.3
    }
    foreach key [array names C lane,*] {
        set spans {}
        foreach net $C($key) {
            lassign [split $key ,] - side
            if {[info exists C(x1,$side,$net)]} { lappend spans [list $C(x1,$side,$net) $C(x2,$side,$net) $net] }
        }
        set spans [lsort -real -index 0 $spans]
        for {set i 1} {$i < [llength $spans]} {incr i} {
            lassign [lindex $spans [expr {$i - 1}]] - right left_net
            lassign [lindex $spans $i] left - net
            if {$left - $right < 1.0} { error "$C(name): tracks $left_net and $net overlap in one lane" }
        }
    }
    foreach key [array names C x1,*] {
        lassign [split $key ,] - side net
        set y $C(y,$side,$net)
        set hw [expr {max(0.145, $C(w,$side,$net)/2.0)}]
        if {$C(x2,$side,$net) - $C(x1,$side,$net) < 0.4} { set C(x2,$side,$net) [expr {$C(x1,$side,$net) + 0.4}] }
        rect m3 [expr {$C(x1,$side,$net) - 0.145}] [expr {$y - $hw}] [expr {$C(x2,$side,$net) + 0.145}] [expr {$y + $hw}]
    }
    set i 1
    foreach net $ports {
        set side [expr {[info exists C(x1,S,$net)] ? "S" : "N"}]
        set x [expr {$C(x1,$side,$net)}]
        set y $C(y,$side,$net)
        box values $x $y $x $y
        label $net c m3
        port make $i
        incr i
    }
    select top cell
    save $C(name)
    gds write $root/build/gds/$C(name).gds
    if {[info exists C(isolbox)]} { extract_own $ports }
}

# Magic extracts no isolbox: the cell's own extraction is Magic's, flat, with capacitance, plus one
# isolbox for each deep n-well as drawn
proc extract_own {ports} {
    global C root
    set name $C(name)
    file mkdir $root/build/own
    flatten ${name}_flat
    load ${name}_flat
    extract all
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice subcircuit top off
    ext2spice -o $root/build/own/$name.raw
    load $name
    set in [open $root/build/own/$name.raw]
    set out [open $root/build/own/$name.spice w]
    puts $out "* $name: Magic's flat extraction of the drawn cell, with its isolated p-wells"
    puts $out ".subckt $name $ports"
    foreach line [split [read $in] \n] {
        if {[regexp {^\*|^\.end|^$} $line]} { continue }
        puts $out $line
    }
    set i 1
    foreach box $C(isolbox) {
        lassign $box well iso substrate w l
        puts $out [format "XD%d %s %s %s isolbox l=%.3fu w=%.3fu" $i $well $iso $substrate $l $w]
        incr i
    }
    puts $out ".ends $name"
    close $in
    close $out
}

# rdrv

# reset driver: the reset nMOS (8 fingers) and its antiphase dummy beside the anode in a p-tap ring,
# then the low-side inverters and the off report
cell_begin rdrv 8 {anode=1.0 vss vdd drive gate stack off} {gate drive in}
skip 1.0
set x1 $C(x)
mos M5 sg13_hv_nmos 6 0.45 8 {D anode G gate S vss}      ;# reset switch, 48 um: discharges 0.5 pF in the budget
mos M11 sg13_hv_nmos 8 0.45 4 {D anode G drive S anode}  ;# dummy, D = S = anode: cancels the reset kick
ring ptap vss $x1 [expr {$C(x) - 0.6}]
skip 1.6
tie ptap vss
mos M2 sg13_lv_nmos 2 0.13 1 {D drive G in S vss}
mos M4 sg13_lv_nmos 2 0.13 1 {D gate G drive S vss}
mos M9 sg13_lv_nmos 0.5 0.13 1 {D off G in S vss}
mos M10 sg13_lv_nmos 0.5 0.13 1 {D off G gate S vss}
skip 0.8
set x1 $C(x)
tie ntap vdd
mos M1 sg13_lv_pmos 4 0.13 1 {D drive G in S vdd}
mos M3 sg13_lv_pmos 4 0.13 2 {D gate G drive S vdd}
mos M7 sg13_lv_pmos 1 0.13 1 {D stack G in S vdd}
mos M8 sg13_lv_pmos 1 0.13 1 {D off G gate S stack}
nwell $x1 [expr {$C(x) - 0.6}]
cell_end {drive 3.0 gate 5.0} {in anode off vdd vss}

# qdrv

# quench driver: the quench pMOS (16 fingers) beside the anode in its own n-well ring at vq, then the
# tapered inverters between vqd and vql, last stage first so the quench gate stays short; their nMOS in one
# deep n-well whose p-well is vql
cell_begin qdrv 5 {anode=1.0/qgate vq=1.0/stage2 stage1 vqd vql vss} {qgate/in stage1 stage2}
skip 1.6
set x1 $C(x)
mos M7 sg13_hv_pmos 5 0.4 16 {D anode G qgate S vq}        ;# quench switch, 80 um: anode to vq in the budget
ring ntap vq $x1 [expr {$C(x) - 0.6}]
skip 3.4
set x1 $C(x)
set xgate [expr {$x1 - 0.3}]
tie ntap vqd
mos M5 sg13_lv_pmos 3 0.13 8 {D qgate G stage2 S vqd}      ;# taper of about 3 per stage into the quench gate
set xstage2 $C(x)
mos M3 sg13_lv_pmos 4 0.13 2 {D stage2 G stage1 S vqd}
set xstage1 $C(x)
mos M1 sg13_lv_pmos 1.5 0.13 1 {D stage1 G in S vqd}
nwell $x1 [expr {$C(x) - 0.6}]
skip 4.0
set x1 $C(x)
tie ptap vql
mos M6 sg13_lv_nmos 2 0.13 8 {D qgate G stage2 S vql}
mos M4 sg13_lv_nmos 1.5 0.13 2 {D stage2 G stage1 S vql}
mos M2 sg13_lv_nmos 1.5 0.13 1 {D stage1 G in S vql}
isowell $x1 [expr {$C(x) - 0.6}] vqd vql vss
skip 3.0
tie ptap vss
cell_end [list qgate $xgate stage2 $xstage2 stage1 $xstage1] {in qgate anode vq vqd vql vss}

# lvlshift

# low-to-high translator: the hv pull-downs on the substrate, the mirrors and keepers in one n-well at vqd,
# the latch nMOS in a deep n-well whose p-well is vql; the set side of each pair on the left, and the q and
# qb tracks never side by side
cell_begin lvlshift 8 {vss set_mirror q vqd qb reset_mirror vql} {set_mirror qb set reset q reset_mirror}
skip 0.6
tie ptap vss
mos M1 sg13_hv_nmos 1.5 0.45 2 {D set_mirror G set S vss}
mos M2 sg13_hv_nmos 1.5 0.45 2 {D reset_mirror G reset S vss}
skip 1.6
set x1 $C(x)
tie ntap vqd
mos M3 sg13_lv_pmos 2 0.13 1 {D set_mirror G set_mirror S vqd}
mos M4 sg13_lv_pmos 8 0.13 1 {D q G set_mirror S vqd}
mos M6 sg13_lv_pmos 8 0.13 1 {D qb G reset_mirror S vqd}
mos M5 sg13_lv_pmos 2 0.13 1 {D reset_mirror G reset_mirror S vqd}
# the generator leaves the gate contact of a 0.15 um finger 0.145 um from the source and drain Metal1,
# below M1.b, so the keepers have it moved out
mos M7 sg13_lv_pmos 0.15 0.3 1 {D q G qb S vqd} 0.6 {gate_to_polycont 0.27}
mos M9 sg13_lv_pmos 0.15 0.3 1 {D qb G q S vqd} 0.6 {gate_to_polycont 0.27}
nwell $x1 [expr {$C(x) - 0.6}]
skip 4.0
set x1 $C(x)
tie ptap vql
mos M8 sg13_lv_nmos 0.2 0.13 1 {D q G qb S vql}
mos M10 sg13_lv_nmos 0.2 0.13 1 {D qb G q S vql}
isowell $x1 [expr {$C(x) - 0.6}] vqd
skip 3.0
tie ptap vss
cell_end {set_mirror 8.6 reset_mirror 16.9 q 22.4 qb 23.2} {set reset q qb vqd vql vss}
