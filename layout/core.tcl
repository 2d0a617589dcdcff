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
    set C(row) 1
    tracks 0.0 $h $south $north
}

# the row's base line y0 and its track channels
proc tracks {y0 h south north} {
    global C
    set C(y0) $y0
    set C(x) 0.0
    set C(h) $h
    set C(padS) [expr {$y0 - 0.75}]        ;# source/drain pads, below the poly end caps
    set C(padG) [expr {$y0 + $h + 0.95}]   ;# gate pads, above the gate contact bar
    # tracks 0.24 um wide at 0.55 um pitch; a net written NET=W gets a W um track (the anode strap), and nets
    # written A/B share one lane, which cell_end checks
    foreach side {S N} list [list $south $north] y [list [expr {$y0 - 1.58}] [expr {$y0 + $h + 1.78}]] sign {-1 1} {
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
    # a lone finger under 0.3 um has its diffusion widened round the contacts, and the gate bar of
    # conn_gates would pass 0.145 um above them (M1.b)
    set bar [expr {$nf > 1 || $w >= 0.3}]
    box values $C(x) $C(y0) $C(x) $C(y0)
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 topc 1 botc 0 conn_gates $bar doports 1 \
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
    set oy [expr {$C(y0) + $dy - [lindex $cb 1]}]
    set x0 [expr {[lindex $p(d) 0] + $ox}]
    set pitch [expr {[lindex $p(s) 0] - [lindex $p(d) 0]}]
    set ymid [expr {$C(y0) + $w/2.0}]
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
    set y0 $C(y0)
    rect $d $x1 [expr {$y0 - 0.2}] $x2 [expr {$y0 + $C(h) + 0.2}]
    rect ${d}cont [expr {$x1+0.1}] [expr {$y0 - 0.1}] [expr {$x2-0.1}] [expr {$y0 + $C(h) + 0.1}]
    rect m1 [expr {$x1+0.05}] $C(padS) [expr {$x2-0.05}] [expr {$y0 + $C(h) + 0.15}]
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

# an n-well over the row from x1 to x2 (pMOS and their n-tap); thick-oxide pMOS want 0.62 um below
proc nwell {x1 x2 {below 0.5}} {
    global C
    rect nwell [expr {$x1 - 0.4}] [expr {$C(y0) - $below}] [expr {$x2 + 0.4}] [expr {$C(y0) + $C(h) + 0.65}]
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

# join a net's tracks on the given sides (S and N of the row, or of rows begun earlier) with Metal4 at
# x, which also reaches y if given
proc link {net x sides {y ""}} {
    global C
    set ys $y
    foreach side $sides {
        reach $side $net $x
        via 3 $x $C(y,$side,$net)
        lappend ys $C(y,$side,$net)
    }
    vwire m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
}

# paint every track, join nets across the row with Metal4 at the given x, label the ports
proc cell_end {joins ports} {
    global C root
    foreach {net x} $joins {
        link $net $x {S N}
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
    # every net is labelled on a track, so an extraction keeps the schematic's names; ports in order
    set named $ports
    foreach key [array names C x1,*] { lappend named [lindex [split $key ,] 2] }
    foreach net [lsort -unique $named] {
        set keys [concat [array names C x1,S,$net] [array names C x1,N,$net] [lsort [array names C x1,*,$net]]]
        lassign [split [lindex $keys 0] ,] - side
        set x [expr {$C(x1,$side,$net)}]
        set y $C(y,$side,$net)
        box values $x $y $x $y
        label $net c m3
        if {$net in $ports} { port make [expr {[lsearch $ports $net] + 1}] }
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
    set lines [split [read $in] \n]
    # a resistor's body is a net of its own that only capacitors touch; it would leave the DC
    # solution singular, so those capacitors are dropped
    set nodes $ports
    foreach line $lines {
        if {[string match {X*} $line]} {
            foreach word [lrange $line 1 end] {
                if {[string first = $word] < 0} { lappend nodes $word }
            }
        }
    }
    foreach line $lines {
        if {[regexp {^\*|^\.end|^$} $line]} { continue }
        if {[string match {C*} $line] && ([lindex $line 1] ni $nodes || [lindex $line 2] ni $nodes)} { continue }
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

# more rows, capacitors, resistors

# begin a row above the present one; the present row's tracks keep their places as sides S1 and N1
# (S2 and N2 for the second row, and so on), so link can still reach them
proc row_begin {h south north} {
    global C
    set top $C(padG)
    foreach key [array names C y,N,*] {
        set top [expr {max($top, $C($key) + $C(w,N,[lindex [split $key ,] 2]) / 2.0)}]
    }
    set k $C(row)
    foreach key [array names C] {
        lassign [split $key ,] kind side net
        if {$side in {S N}} {
            set C($kind,$side$k,$net) $C($key)
            unset C($key)
        }
    }
    incr C(row)
    # the lowest track of the new row 1 um above the highest of the last
    tracks 0.0 $h $south $north
    set bottom 0.0
    foreach key [array names C y,S,*] {
        set bottom [expr {min($bottom, $C($key) - $C(w,S,[lindex [split $key ,] 2]) / 2.0)}]
    }
    tracks [expr {$top + 1.0 - $bottom}] $h $south $north
}

# a MIM capacitor of w by l um from the kit's generator, without guard ring, its Metal5 bottom plate's lower
# left corner at (x, y); each plate comes down at its bottom edge to Metal4 at x, which link takes to the
# net's tracks: {net x sides}. The top plate leaves on TopMetal1 and goes down through TopVia1 1 um clear
# of the bottom plate; the bottom plate leaves on a Metal5 tab, its via4 1.2 um clear of the MIM (MIM.i).
proc mim {name w l x y top bottom} {
    box values $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name w $w l $l doports 0
    lassign $top net xt sides
    rect m6 [expr {$xt - 1.0}] [expr {$y + 1.0}] [expr {$xt + 1.0}] [expr {$y - 1.94}]
    rect via5 [expr {$xt - 0.31}] [expr {$y - 1.62}] [expr {$xt + 0.31}] [expr {$y - 1.0}]
    rect m5 [expr {$xt - 0.31}] [expr {$y - 2.4}] [expr {$xt + 0.31}] [expr {$y - 1.0}]
    via 4 $xt [expr {$y - 2.2}]
    link $net $xt $sides [expr {$y - 2.2}]
    lassign $bottom net xb sides
    rect m5 [expr {$xb - 0.31}] [expr {$y - 2.4}] [expr {$xb + 0.31}] $y
    via 4 $xb [expr {$y - 2.2}]
    link $net $xb $sides [expr {$y - 2.2}]
}

# n straight rhigh segments of w by l um from the kit's generator, standing left to right at 1.2 um pitch
# (EXTB.b) from x with their bodies from y to y + l, joined head to head on Metal1 and Metal2 into one
# series resistor; n is odd, so the chain runs from the bottom of the first to the top of the last.
# Returns the centres of those two Metal2 pads.
proc rchain {name w l n x y} {
    for {set k 0} {$k < $n} {incr k} {
        set xk [expr {$x + 1.2*$k}]
        box values [expr {$xk - $w/2.0}] [expr {$y - 0.43}] [expr {$xk - $w/2.0}] [expr {$y - 0.43}]
        magic::gencell sg13g2::rhigh $name$k w $w l $l bar 0 guard 0 doports 0
        if {$k < $n - 1} {
            set yb [expr {$k % 2 ? $y - 0.385 : $y + $l + 0.095}]
            rect m1 [expr {$xk - 0.23}] $yb [expr {$xk + 1.43}] [expr {$yb + 0.29}]
            rect m2 [expr {$xk - 0.18}] [expr {$yb - 0.04}] [expr {$xk + 1.38}] [expr {$yb + 0.33}]
        }
    }
    return [list $x [expr {$y - 0.24}] [expr {$x + 1.2*($n - 1)}] [expr {$y + $l + 0.24}]]
}

# sense

# three rows: the pass switch, its driver and the sense inverter at the bottom, the pump's ring oscillator
# and clock drivers above it, and the pump switches with the vpass level loop under the capacitors
cell_begin sense 2 {sense det anode pgate pgateb shift shiftb vss vpass holdb passb vdd} \
    {sense pgate pgateb shift shiftb pass passb ctrls hold holdb vdd vss}
skip 1.0
set x1 $C(x)
tie ntap vpass
mos M13 sg13_hv_pmos 1 0.45 1 {D shift G shiftb S vpass}
mos M12 sg13_hv_pmos 1 0.45 1 {D shiftb G shift S vpass}
mos M14 sg13_hv_pmos 0.5 0.4 1 {D pgateb G shift S vpass}
mos M16 sg13_hv_pmos 1.5 0.4 1 {D pgate G pgateb S vpass}
nwell $x1 [expr {$C(x) - 0.6}] 0.62
skip 3.0
set x1 $C(x)
mos M10 sg13_hv_nmos 1.5 0.45 2 {D shiftb G pass S vss}
mos M11 sg13_hv_nmos 1.5 0.45 2 {D shift G passb S vss}
mos M15 sg13_hv_nmos 1 0.45 1 {D pgateb G shift S vss}
mos M17 sg13_hv_nmos 1 0.45 1 {D pgate G pgateb S vss}
mos M1 sg13_hv_nmos 2 0.45 2 {D anode G pgate S sense}      ;# pass switch at the ring's edge, next to the sense node
ring ptap vss $x1 [expr {$C(x) - 0.6}]
skip 1.6
tie ptap vss
mos M22 sg13_lv_nmos 0.3 0.13 1 {D sense G hold S vss}
mos M19 sg13_lv_nmos 0.15 1.5 1 {D sense G vdd S vss}
mos M18 sg13_lv_nmos 0.3 1 1 {D sense G ctrls S vss}
mos M20 sg13_lv_nmos 1 0.5 4 {D det G sense S vss}
mos M25 sg13_lv_nmos 0.15 0.13 1 {D holdb G hold S vss}
mos M9 sg13_lv_nmos 0.15 0.13 1 {D passb G pass S vss}
skip 0.8
set x1 $C(x)
tie ntap vdd
mos M21 sg13_lv_pmos 0.15 1 1 {D det G vss S vdd}
mos M23 sg13_lv_pmos 0.5 0.13 1 {D det G holdb S vdd}
mos M24 sg13_lv_pmos 0.3 0.13 1 {D holdb G hold S vdd}
mos M8 sg13_lv_pmos 0.3 0.13 1 {D passb G pass S vdd}
nwell $x1 [expr {$C(x) - 0.6}]
foreach {net x} {shiftb 5.0 shift 7.6 pgateb 15.0 pgate 24.4 sense 33.0 passb 42.0 holdb 48.2} {
    link $net $x {S N}
}

# ring oscillator and clock drivers, each inverter's pMOS beside its nMOS and the ring folded (1 5 2 4 3)
# so that no stage reaches further than the next but one
row_begin 1 {ring1 ring2 ring3 ring4 ring5 phase phaseb clka clkb vss vdd} {ring5 ring1 ring2 ring3 ring4 phase phaseb}
tie ptap vss
skip 0.2
set x1 $C(x)
tie ntap vdd
mos M51 sg13_lv_pmos 1 0.13 1 {D clkb G phaseb S vdd}
nwell $x1 [expr {$C(x) - 0.6}]
skip 0.2
mos M52 sg13_lv_nmos 0.5 0.13 1 {D clkb G phaseb S vss}
mos M50 sg13_lv_nmos 0.5 0.13 1 {D clka G phase S vss}
skip 0.2
set x1 $C(x)
tie ntap vdd
mos M49 sg13_lv_pmos 1 0.13 1 {D clka G phase S vdd}
mos M47 sg13_lv_pmos 0.3 0.13 1 {D phaseb G phase S vdd}
nwell $x1 [expr {$C(x) - 0.6}]
skip 0.2
mos M48 sg13_lv_nmos 0.15 0.13 1 {D phaseb G phase S vss}
mos M46 sg13_lv_nmos 0.15 0.13 1 {D phase G ring5 S vss}
tie ptap vss
skip 0.2
set x1 $C(x)
tie ntap vdd
mos M45 sg13_lv_pmos 0.3 0.13 1 {D phase G ring5 S vdd}
mos M35 sg13_lv_pmos 0.15 2 1 {D ring1 G ring5 S vdd}
nwell $x1 [expr {$C(x) - 0.6}]
skip 0.2
mos M36 sg13_lv_nmos 0.15 2 1 {D ring1 G ring5 S vss}
mos M44 sg13_lv_nmos 0.15 2 1 {D ring5 G ring4 S vss}
skip 0.2
set x1 $C(x)
tie ntap vdd
mos M43 sg13_lv_pmos 0.15 2 1 {D ring5 G ring4 S vdd}
mos M37 sg13_lv_pmos 0.15 2 1 {D ring2 G ring1 S vdd}
nwell $x1 [expr {$C(x) - 0.6}]
skip 0.2
mos M38 sg13_lv_nmos 0.15 2 1 {D ring2 G ring1 S vss}
mos M42 sg13_lv_nmos 0.15 2 1 {D ring4 G ring3 S vss}
tie ptap vss
skip 0.2
set x1 $C(x)
tie ntap vdd
mos M41 sg13_lv_pmos 0.15 2 1 {D ring4 G ring3 S vdd}
mos M39 sg13_lv_pmos 0.15 2 1 {D ring3 G ring2 S vdd}
nwell $x1 [expr {$C(x) - 0.6}]
skip 0.2
mos M40 sg13_lv_nmos 0.15 2 1 {D ring3 G ring2 S vss}
tie ptap vss
foreach {net x} {phaseb 7.0 phase 12.2 ring5 26.0 ring1 30.0 ring4 38.0 ring2 47.4 ring3 51.0} {
    link $net $x {S N}
}

# pump switches, start-up charger and level loop
row_begin 2 {vpass vdd copy vqd start topa topb vpre level nref vss} {topa topb vpass vss vpre level nref start vdd}
skip 1.0
set x1 $C(x)
mos M6 sg13_hv_nmos 2 0.45 1 {D start G vdd S vqd}
mos M4 sg13_hv_nmos 1 0.45 1 {D start G vpass S vdd}
mos M3 sg13_hv_nmos 1 0.45 1 {D vqd G start S vpass}
mos M2 sg13_hv_nmos 2 0.45 1 {D vpass G vpass S vdd}
mos M28 sg13_hv_nmos 1 0.45 1 {D vpass G vpass S copy}      ;# replica copy beside the replica
ring ptap vss $x1 [expr {$C(x) - 0.6}]
skip 3.0
set x1 $C(x)
tie ntap vqd
mos M5 sg13_hv_pmos 0.3 4 1 {D start G vpass S vqd}
nwell $x1 [expr {$C(x) - 0.6}] 0.62
skip 1.8
set x1 $C(x)
tie ntap vpass
mos M33 sg13_hv_pmos 2 0.4 2 {D topa G topb S vpass}
mos M34 sg13_hv_pmos 2 0.4 2 {D topb G topa S vpass}
nwell $x1 [expr {$C(x) - 0.6}] 0.62
skip 4.0
set x1 $C(x)
tie ptap vpre
mos M31 sg13_hv_nmos 2 0.45 1 {D topa G topb S vpre}
mos M32 sg13_hv_nmos 2 0.45 1 {D topb G topa S vpre}
isowell $x1 [expr {$C(x) - 0.6}] vdd vpre vss
skip 3.0
set x1 $C(x)
tie ntap vdd
mos M30 sg13_lv_pmos 2 1 2 {D vpre G level S vdd}
nwell $x1 [expr {$C(x) - 0.6}]
skip 1.8
set x1 $C(x)
tie ntap copy                                                  ;# own n-well, body at copy
mos M29 sg13_lv_pmos 2 1 1 {D level G level S copy}
nwell $x1 [expr {$C(x) - 0.6}]
skip 1.6
tie ptap vss
mos M27 sg13_lv_nmos 0.5 2 1 {D level G nref S vss}
mos M26 sg13_lv_nmos 0.5 2 2 {D nref G nref S vss}

# supplies and vpass through all three rows
link vpass 53.0 {S1 S N}
link vdd 44.6 {S1 N1 S2 S N}
link vss 46.4 {S1 N1 S2 S N}

# capacitors above the rows: flying capacitors over the clock drivers, reservoir, precharge and level
set y 46.0
mim C6 20 20 0.0 $y {topa 19.0 {N S}} {clka 9.8 S2}
mim C7 20 20 22.2 $y {topb 31.0 {N S}} {clkb 23.0 S2}
mim C1 20 20 44.4 $y {vpass 53.0 N} {vss 56.0 N}
mim C5 7 7 66.6 $y {vpre 70.0 {N S}} {vss 72.0 N}
mim C8 6 6 75.8 $y {level 79.0 {N S}} {vss 81.0 N}

# reference resistor right of the rows, from vdd in the bottom row to nref
lassign [rchain R2 0.5 40 5 66.0 -7.2] xa ya xb yb
drop S1 vdd $xa $ya
drop S nref $xb $yb
cell_end {start 3.6 nref 59.0} {anode pass hold ctrls det vpass vqd vdd vss}

# hlshift

# high-to-low translator in two rows, the off path on the left and the on path on the right. The low row holds
# the low side: kick, latch and report devices outside, the hv switches and feeds in two wells at vqd, and the
# sense diodes and mirrors between them. The high row holds the lv pairs above them, the off path's pMOS left
# of the isolated p-well and the on path's right, each pair mirrored about its well gap.
# Devices of one kind stand closer than the default gap. A lane written - stays empty, so that no two switching
# tracks run side by side, because their coupling at the 0.55 um pitch outweighs the gates they drive.
set pmos_gap -0.3
set nmos_gap 0.3
cell_begin hlshift 1.75 {on_kick/on_sense/off_sense/off_kick/on_report/on_pull - \
    on_state/off_kick_stack/off_pull/off_source - qoff/on_source - on_kick_stack - off_state - vss vdd vqd} \
    {on_kick/on_sense/off_kick/quench_on - off_sense/on_state/quench_off - qoff/on_report - off_state - vql/vss}
skip 0.6
tie ptap vss
mos M52 sg13_lv_nmos 0.15 0.13 1 {D on_report G off_state S vss} $nmos_gap
skip 0.8
set x1 $C(x)
tie ntap vdd
set xM51 $C(x)
mos M51 sg13_lv_pmos 0.3 0.13 1 {D on_report G off_state S vdd} $pmos_gap
mos M45 sg13_lv_pmos 0.3 0.13 1 {D off_kick G on_report S vdd} $pmos_gap
mos M48 sg13_lv_pmos 1 0.13 2 {D off_state G off_kick S vdd} $pmos_gap
mos M44 sg13_lv_pmos 0.15 0.13 1 {D off_kick G off_sense S vdd}
nwell $x1 [expr {$C(x) - 0.6}]
skip 0.8
mos M47 sg13_lv_nmos 1 0.13 1 {D off_kick_stack G on_report S vss} $nmos_gap
set xM46 $C(x)
mos M46 sg13_lv_nmos 1 0.13 1 {D off_kick G off_sense S off_kick_stack}
tie ptap vss
skip 1.0
set x1 $C(x)
tie ntap vqd
set xM26 $C(x)
mos M26 sg13_hv_pmos 0.3 1.6 1 {D off_sense G quench_on S vqd}
set xM24 $C(x)
mos M24 sg13_hv_pmos 1.75 0.4 8 {D off_sense G vql S off_source}
nwell $x1 [expr {$C(x) - 0.6}] 0.62
skip 1.2
set xcore $C(x)
set xM29 $C(x)
mos M29 sg13_lv_nmos 0.5 0.13 1 {D off_sense G off_sense S vss} $nmos_gap
mos M32 sg13_lv_nmos 0.5 0.13 1 {D off_sense G on_sense S vss} $nmos_gap
mos M31 sg13_lv_nmos 0.5 0.13 1 {D on_sense G off_sense S vss}
tie ptap vss
set xM28 $C(x)
mos M28 sg13_lv_nmos 1 0.13 2 {D off_state G on_sense S vss} $nmos_gap
set xM27 $C(x)
mos M27 sg13_lv_nmos 0.5 0.13 1 {D on_sense G on_sense S vss} $nmos_gap
mos M30 sg13_lv_nmos 1.5 0.13 2 {D on_state G off_sense S vss}
skip 1.2
set x1 $C(x)
set xM25 $C(x)
mos M25 sg13_hv_pmos 0.3 1.6 1 {D on_sense G quench_off S vqd}
set xM21 $C(x)
mos M21 sg13_hv_pmos 1.75 0.4 8 {D on_sense G vql S on_source}
tie ntap vqd
nwell $x1 [expr {$C(x) - 0.6}] 0.62
skip 1.0
tie ptap vss
mos M35 sg13_lv_nmos 0.3 0.13 1 {D off_state G on_state S vss} $nmos_gap
mos M38 sg13_lv_nmos 0.3 0.13 1 {D on_state G off_state S vss} $nmos_gap
set xM50 $C(x)
mos M50 sg13_lv_nmos 0.9 0.13 1 {D qoff G on_state S vss} $nmos_gap
mos M42 sg13_lv_nmos 1 0.13 1 {D on_kick_stack G qoff S vss} $nmos_gap
mos M41 sg13_lv_nmos 1.5 0.13 1 {D on_kick G on_sense S on_kick_stack}
skip 0.8
set x1 $C(x)
mos M39 sg13_lv_pmos 0.15 0.13 1 {D on_kick G on_sense S vdd} $pmos_gap
set xM43 $C(x)
mos M43 sg13_lv_pmos 1.5 0.13 2 {D on_state G on_kick S vdd} $pmos_gap
mos M40 sg13_lv_pmos 0.3 0.13 1 {D on_kick G qoff S vdd} $pmos_gap
set xM49 $C(x)
mos M49 sg13_lv_pmos 0.9 0.13 2 {D qoff G on_state S vdd} $pmos_gap
mos M37 sg13_lv_pmos 0.15 0.13 1 {D on_state G off_state S on_pull} $pmos_gap
mos M34 sg13_lv_pmos 0.15 0.13 1 {D off_state G on_state S off_pull} $pmos_gap
mos M36 sg13_lv_pmos 0.15 2 1 {D on_pull G vss S vdd} $pmos_gap {conn_gates 0}
set xM33 $C(x)
mos M33 sg13_lv_pmos 0.15 2 1 {D off_pull G vss S vdd} 0.6 {conn_gates 0}
tie ntap vdd
nwell $x1 [expr {$C(x) - 0.6}]

# high side above, the row's left end over the off switch
row_begin 1.5 {quench_on/on_pulse/off_stack - quench_off/on_source on_stack off_pulse - off_source - delay1 - \
    delay2 - delay3 - vql vqd} {in/on_pulse - quench_on - quench_off - off_pulse - delay1 - delay2 - delay3 - vpass}
skip [expr {$xM24 - 10.5}]
set x1 $C(x)
tie ntap vqd
set xM9 $C(x)
mos M9 sg13_lv_pmos 0.9 0.13 1 {D delay3 G delay2 S vqd} $pmos_gap
mos M7 sg13_lv_pmos 0.9 0.13 1 {D delay2 G delay1 S vqd} $pmos_gap
mos M5 sg13_lv_pmos 0.9 0.13 1 {D delay1 G quench_off S vqd} $pmos_gap
set xM16 $C(x)
mos M16 sg13_lv_pmos 1.2 0.13 1 {D off_pulse G delay3 S vqd} $pmos_gap
mos M15 sg13_lv_pmos 0.6 0.13 1 {D off_pulse G quench_off S vqd} $pmos_gap
set xM22 $C(x)
mos M22 sg13_lv_pmos 1.5 0.13 3 {D off_source G off_pulse S vqd} $pmos_gap
mos M3 sg13_lv_pmos 1.2 0.13 2 {D quench_off G quench_on S vqd} $pmos_gap
set xM1 $C(x)
mos M1 sg13_lv_pmos 1.5 0.13 2 {D quench_on G in S vqd}
nwell $x1 [expr {$C(x) - 0.6}]
skip 1.6
set x1 $C(x)
mos M2 sg13_lv_nmos 0.9 0.13 1 {D quench_on G in S vql} $nmos_gap
mos M4 sg13_lv_nmos 1.2 0.13 1 {D quench_off G quench_on S vql} $nmos_gap
mos M23 sg13_lv_nmos 0.5 0.13 1 {D off_source G off_pulse S vql} $nmos_gap
mos M17 sg13_lv_nmos 1.5 0.13 1 {D off_pulse G quench_off S off_stack} $nmos_gap
mos M18 sg13_lv_nmos 1.5 0.13 1 {D off_stack G delay3 S vql} $nmos_gap
mos M6 sg13_lv_nmos 0.45 0.13 1 {D delay1 G quench_off S vql} $nmos_gap
mos M8 sg13_lv_nmos 0.45 0.13 1 {D delay2 G delay1 S vql} $nmos_gap
mos M10 sg13_lv_nmos 0.45 0.13 1 {D delay3 G delay2 S vql}
tie ptap vql
mos M14 sg13_lv_nmos 1.5 0.13 1 {D on_stack G delay2 S vql} $nmos_gap
mos M13 sg13_lv_nmos 1.5 0.13 1 {D on_pulse G quench_on S on_stack} $nmos_gap
mos M20 sg13_lv_nmos 0.5 0.13 1 {D on_source G on_pulse S vql}
isowell $x1 [expr {$C(x) - 0.6}] vqd
skip 1.6
set x1 $C(x)
set xM19 $C(x)
mos M19 sg13_lv_pmos 1.5 0.13 3 {D on_source G on_pulse S vqd} $pmos_gap
mos M11 sg13_lv_pmos 0.6 0.13 1 {D on_pulse G quench_on S vqd} $pmos_gap
mos M12 sg13_lv_pmos 1.2 0.13 1 {D on_pulse G delay2 S vqd}
tie ntap vqd
nwell $x1 [expr {$C(x) - 0.6}]
reach N vpass [expr {$C(x) - 1.0}]

# across the rows and within each
link quench_on [expr {$xM26 + 1.76}] {S N N1}
link quench_off [expr {$xM1 + 0.6}] {S N}
link quench_off [expr {$xM25 + 1.76}] {N N1}
link off_source [expr {$xM24 + 2.3}] {S S1}
link on_source [expr {$xM21 + 0.8}] {S S1}
link vql [expr {$xcore + 3.0}] {S N1}
link vqd [expr {$xcore + 4.0}] {S S1}
link off_sense [expr {$xM29 + 0.4}] {S1 N1}
link on_sense [expr {$xM27 + 0.4}] {S1 N1}
link off_state [expr {$xM28 + 0.3}] {S1 N1}
link on_state [expr {$xM49 + 0.3}] {S1 N1}
link on_kick [expr {$xM43 + 0.6}] {S1 N1}
link qoff [expr {$xM50 + 0.1}] {S1 N1}
link off_kick [expr {$xM46 - 0.3}] {S1 N1}
link on_report [expr {$xM51 - 0.2}] {S1 N1}
link vss [expr {$xM33 + 0.5}] {S1 N1}
link on_pulse [expr {$xM19 - 1.3}] {S N}
link off_pulse [expr {$xM22 + 0.2}] {S N}
link delay3 [expr {$xM16 + 0.2}] {S N}

# delay loads over the high row's gate tracks
set y [expr {$C(y,N,delay3) + 1.0}]
set x [expr {$xM9 - 1.6}]
mim C4 2 2 $x $y [list delay2 [expr {$x + 1.6}] {S N}] [list vql [expr {$x + 2.6}] S]
set x [expr {$x + 4.3}]
mim C3 2 2 $x $y [list delay1 [expr {$x + 1.6}] {S N}] [list vql [expr {$x + 2.6}] S]
cell_end {} {in qoff vqd vql vpass vdd vss}
