# DEVICE SIZES
set Xtail   {w 1280 l 2 nf 160}
set Xinn    {w 240 l 0.35 nf 24}
set Xinp    {w 240 l 0.35 nf 24}
set Xsinkl  {w 48 l 4 nf 24}
set Xsinkr  {w 48 l 4 nf 24}
set Xncasl  {w 40 l 0.3 nf 8}
set Xncasr  {w 40 l 0.3 nf 8}
set Xmirl   {w 10 l 0.7 nf 1}
set Xmirr   {w 10 l 0.7 nf 1}
set Xpcasl  {w 64 l 0.7 nf 8}
set Xpcasr  {w 64 l 0.7 nf 8}
set Xnc2l   {w 20 l 0.3 nf 4}
set Xrbno   {w 0.35 l 18}
set Xcbno   {w 10 l 5 nf 1}
set Xlsrc   {w 2 l 4 nf 1}
set Xldio   {w 32 l 2 nf 4}
set Xload   {w 624 l 2 nf 78}
set Xdrvc   {w 100 l 0.15 nf 10}
set Xcsrc   {w 32 l 2 nf 4}
set Xcdio   {w 2 l 4 nf 1}
set Xdrv    {w 30 l 0.15 nf 6}
set Xcc     {w 29.6 l 25}
set Xccs    {w 20 l 20}
set Xcsw    {w 24 l 0.15 nf 2}
set Xrd     {w 0.35 l 44}
set Xcrd    {w 5 l 5 nf 1}
set Xrz     {w 1 l 16}
set Xref    {w 30.15 l 2 nf 4}
set Xrefc   {w 16 l 0.35 nf 2}
set Xpass   {w 64 l 0.5 nf 8}
set Xtr     {w 0.42 l 20 nf 1}
set Xdio    {w 2 l 2 nf 1}
set Xr2     {w 16 l 2 nf 2}
set Xn2     {w 1.6 l 9 nf 1}
set Xp3     {w 1 l 5 nf 1}
set Xn3     {w 0.8 l 9 nf 1}
set Xr1     {w 31.9 l 2 nf 4}
set Xn1c    {w 4 l 0.5 nf 1}
set Xn1     {w 2 l 4 nf 1}
set Xcf     {w 2.85 l 2.85}
set Xrst    {w 7 l 0.15 nf 1}
set Xhold   {w 4.6 l 0.15 nf 4}
set Xch     {w 29.6 l 11.4}
set Xpd     {w 80 l 0.35 nf 8}  ;# four input-pair end dummies of two fingers

# DEVICE KINDS AND NETS (drain gate source body, or top bottom)
array set device {
    Xtail  {pfet_01v8 tail vbp vdd vdd}
    Xinn   {pfet_01v8_lvt foldl bl tail tail}
    Xinp   {pfet_01v8_lvt foldr vrefh tail tail}
    Xpd    {pfet_01v8_lvt tail tail tail tail}
    Xsinkl {nfet_01v8 foldl vbn vss vss}
    Xsinkr {nfet_01v8 foldr vbn vss vss}
    Xncasl {nfet_01v8 nl2 vbnc foldl vss}
    Xnc2l  {nfet_01v8_lvt mirror vbno2 nl2 vss}
    Xncasr {nfet_01v8 out1 vbnc foldr vss}
    Xmirl  {pfet_01v8_lvt topl mirror vdd vdd}
    Xmirr  {pfet_01v8_lvt topr mirror vdd vdd}
    Xpcasl {pfet_01v8_lvt mirror vbpc topl vdd}
    Xpcasr {pfet_01v8_lvt out1 vbpc topr vdd}
    Xlsrc  {nfet_01v8 vbpo vbn vss vss}
    Xldio  {pfet_01v8 vbpo vbpo vdd vdd}
    Xload  {pfet_01v8 vo vbpo vdd vdd}
    Xdrvc  {nfet_01v8 vo vbno drvd vss}
    Xcsrc  {pfet_01v8 vbno2 vbp vdd vdd}
    Xrbno  {res_high_po_0p35 vbno2 vbno vss}
    Xcbno  {nfet_01v8 vss vbno2 vss vss}
    Xcdio  {nfet_01v8 vbno vbno vss vss}
    Xdrv   {nfet_01v8_lvt drvd out1 vss vss}
    Xcc    {cap_mim_m3_1 comp vo}
    Xccs   {cap_mim_m3_1 ccs vo}
    Xcsw   {nfet_01v8 ccs rstd comp vss}
    Xrd    {res_high_po_0p35 rst rstd vss}
    Xcrd   {nfet_01v8 vss rstd vss vss}
    Xrz    {res_generic_po comp out1 vss}
    Xref   {pfet_01v8 refs vbp vdd vdd}
    Xrefc  {pfet_01v8_lvt vbp vbx refs vdd}
    Xpass  {nfet_01v8_lvt vbp vbx ibias vss}
    Xtr    {pfet_01v8_lvt vbx vss vdd vdd}
    Xdio   {nfet_01v8 vbx vbx vss vss}
    Xr2    {pfet_01v8 vbnc vbp vdd vdd}
    Xn2    {nfet_01v8 vbnc vbnc vss vss}
    Xp3    {pfet_01v8_lvt vbpc vbpc vdd vdd}
    Xn3    {nfet_01v8 vbpc vbnc vss vss}
    Xr1    {pfet_01v8 vbn vbp vdd vdd}
    Xn1c   {nfet_01v8 vbn vbnc n1 vss}
    Xn1    {nfet_01v8 n1 vbn vss vss}
    Xcf    {cap_mim_m3_1 bl vfb}
    Xrst   {nfet_01v8 vfb rst bl vss}
    Xhold  {nfet_01v8 vrefh rst vref vss}
    Xch    {cap_mim_m3_1 vrefh agnd}
}

# FLOORPLAN
# Rows from the bottom, each a list of units left to right. The input pair is ABBA over BAAB
# with end dummies, stacked above the sinks (LR over RL) and below the tail, so that the fold
# nodes and the tail stay within a few rows. The cascodes, mirror, driver, Rz and Cc follow the
# pair in its upper row, which keeps out1 and the mirror node on one short line each. Cc is split
# in two, so that it can grow past the 30 um side of one MIM.
# The reference hold comes before Cf and the reset switch. Beside the reset switch, vfb had 0.36 fF
# onto vrefh, which on the 0.67 pF hold moved bl by about 0.3 mV over a full-scale step, and the
# photodiode, left at that level when acc fell, carried it into the next row.
set rows {
    {Xsinkl Xsinkr Xn1 Xlsrc Xcdio Xn2}
    {Xsinkr Xsinkl Xn1c Xpass Xn3 Xdio}
    {Xpd Xinn Xinp Xinp Xinn Xpd Xhold Xch Xcf Xrst}
    {Xpd Xinp Xinn Xinn Xinp Xpd Xncasl Xnc2l Xncasr Xdrvc Xdrv Xrz Xpcasr Xpcasl Xmirl Xmirr Xcc Xcc Xcsw Xccs}
    {Xtail Xtail Xtail Xtail}
    {Xtail Xtail Xtail Xtail}
    {Xldio Xcsrc Xrbno Xcbno Xref Xrefc Xr2 Xr1 Xp3 Xtr Xrd Xcrd}
    {Xload Xload Xload}
}
set ports {vdd vss agnd bl vref vo vfb rst ibias vbp vbpc}
# bl is drawn next to the row and vfb, rst and vo away from it, to keep Cf's strays small
set order {bl vrefh agnd vref vbn vbnc vbp vbpc vbpo vbno vbno2 vbx refs n1 ibias vss vdd vo rst rstd vfb}
set wide {vdd vss}
set named {vrefh}
set local {out1 drvd mirror nl2 foldl foldr topl topr comp ccs tail}  ;# most sensitive first, for the lowest tracks
# Source and drain contacts cover half of each finger, for less wiring capacitance, except on the
# pair and the driver, whose source resistance would cut their gm.
set contacted {Xinn Xinp Xpd Xdrv}
set tagged {Xinn Xinp Xsinkl Xsinkr}  ;# drain net written on each unit, for the picture

set gap 1.5
set pitch 1.2  ;# local line tracks
set grid 0.005

# HELPERS
proc g {v} {expr {round($v / $::grid) * $::grid}}

# box coordinates in internal units, which hold whatever the snap setting
proc internal {args} {lmap v $args {format %di [expr {round([magic::u2i $v])}]}}

proc rect {layer x0 y0 x1 y1} {
    box values {*}[internal [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
    paint $layer
}

proc pad {layer x y half} {rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}

# centres snapped first, or the two edges of a cut can round apart and lose the cut
proc via {name x y} {
    set x [g $x]; set y [g $y]
    switch $name {
        via1 {pad m1 $x $y 0.2; pad m2 $x $y 0.2; pad via1 $x $y 0.13}
        via2 {pad m2 $x $y 0.22; pad m3 $x $y 0.22; pad via2 $x $y 0.14}
        via3 {pad m3 $x $y 0.25; pad m4 $x $y 0.25; pad via3 $x $y 0.16}
    }
}

proc fail {message} {
    puts stderr "lepca_core.tcl: $message"
    exit 1
}

# bounding box in um of LAYER paint within a region of the child cell, or {}
proc probe {layer x0 y0 x1 y1} {
    box values {*}[internal $x0 $y0 $x1 $y1]
    select clear
    select area $layer
    set found [lindex [what -list] 0]
    set b [select bbox]
    select clear
    if {[llength $found] == 0} {return {}}
    set out {}
    foreach v $b {lappend out [magic::i2u $v]}
    return $out
}

proc mid {a b} {expr {($a + $b) / 2.0}}

# A riser is a vertical wire from a terminal up to the row's bus, on m2 (m4 for a MIM).
proc riser {net x y {layer m2}} {lappend ::risers [list $net [g $x] [g $y] $layer]}

# horizontal m1 bar with a via at its end, whose riser goes up from there
proc bar {net xa xb yc h xvia} {
    set h [expr {max($h, 0.2) / 2.0}]
    rect m1 [expr {min($xa, $xb)}] [expr {$yc - $h}] [expr {max($xa, $xb)}] [expr {$yc + $h}]
    via via1 $xvia $yc
    riser $net $xvia $yc
}

# risers of one net in the current row up to a line at yl; returns their x
proc rise {net yl} {
    set xs {}
    foreach r $::risers {
        lassign $r rnet rx ry layer
        if {$rnet ne $net} continue
        lappend xs $rx
        if {$layer eq "m4"} {
            rect m4 [expr {$rx - 0.25}] $ry [expr {$rx + 0.25}] $yl
            via via3 $rx $yl
        } else {
            rect m2 [expr {$rx - 0.15}] $ry [expr {$rx + 0.15}] $yl
            via via2 $rx $yl
        }
    }
    return $xs
}

# PLACEMENT
# Places one generator cell with its lower left near (x, y); returns the child and its offset.
proc generate {name kind x y params} {
    set top [cellname list self]
    box [g $x]um [g $y]um [g $x]um [g $y]um
    if {[catch {magic::gencell sky130::sky130_fd_pr__$kind $name {*}$params} err]} {
        fail "generator sky130_fd_pr__$kind failed for $name: $err"
    }
    select clear
    select cell $name
    set child [lindex [lindex [what -list] 2] 0 1]
    if {$child eq ""} {fail "generator sky130_fd_pr__$kind placed no cell for $name"}
    set placed [box values]
    load $child
    select top cell
    set own [box values]
    set dx [magic::i2u [expr {[lindex $placed 0] - [lindex $own 0]}]]
    set dy [magic::i2u [expr {[lindex $placed 1] - [lindex $own 1]}]]
    set bbox {}
    foreach v $own {lappend bbox [magic::i2u $v]}
    return [list $child $top $dx $dy $bbox]
}

proc unit_size {inst count} {
    set size [set ::$inst]
    if {![dict exists $size nf]} {
        dict set size l [expr {double([dict get $size l]) / $count}]
        return $size
    }
    set w [dict get $size w]
    set nf [dict get $size nf]
    if {$nf % $count != 0} {fail "$inst: nf $nf does not split into $count units"}
    # the generator takes the width of one finger
    dict set size nf [expr {$nf / $count}]
    dict set size w [expr {double($w) / $nf}]
    return $size
}

proc place_mos {name kind size nets x y} {
    lassign $nets nd ng ns nb
    set nf [dict get $size nf]
    set cover [expr {[lsearch -exact $::contacted [string range $name 0 [string last _ $name]-1]] >= 0 ? 100 : 50}]
    set params [list w [dict get $size w] l [dict get $size l] nf $nf m 1 \
        guard 1 topc 1 botc 0 diffcov $cover viagt 100 viagb 0 viagl 0 viagr 0]
    # Drain vias on the upper part of the fingers and source vias on the lower part, so each
    # bar crosses the device on its own contacts alone. Narrow single fingers keep full vias.
    set split [expr {$nf > 1 || [dict get $size w] >= 2}]
    if {$split} {lappend params viadrn -25 viasrc +25} else {lappend params viadrn 100 viasrc 100}
    lassign [generate $name $kind [expr {$x + 1.9}] $y $params] child top dx dy bbox
    lassign $bbox cx0 cy0 cx1 cy1

    # MEASURE THE CELL
    set diff [expr {[string match nfet* $kind] ? "ndiff" : "pdiff"}]
    lassign [probe $diff $cx0 $cy0 $cx1 $cy1] x0 y0 x1 y1
    set xc [mid $x0 $x1]; set yc [mid $y0 $y1]
    set gt [probe pc $cx0 [expr {$y1 + 0.01}] $cx1 $cy1]
    set gb [probe pc $cx0 $cy0 $cx1 [expr {$y0 - 0.01}]]
    set ring [probe m1 $cx0 [expr {[lindex $gt 3] + 0.1}] $cx1 $cy1]
    if {$split} {
        set dm [probe m1 $x0 [expr {$yc + 0.05}] $x1 [expr {$y1 - 0.01}]]
        set sm [probe m1 $x0 [expr {$y0 + 0.01}] $x1 [expr {$yc - 0.05}]]
        set dx0 $x0; set dx1 $x1; set sx0 $x0; set sx1 $x1
    } else {
        set dm [probe m1 $x0 $y0 [expr {$x0 + 0.1}] $y1]
        set sm [probe m1 [expr {$x1 - 0.1}] $y0 $x1 $y1]
        # bars kept low, clear of the gate via beside a narrow device
        set dm [lreplace $dm 1 1 [expr {$yc - 0.2}]]; set dm [lreplace $dm 3 3 [expr {$yc + 0.1}]]
        set sm [lreplace $sm 1 1 [expr {$yc - 0.2}]]; set sm [lreplace $sm 3 3 [expr {$yc + 0.1}]]
        lassign $dm dx0 _ dx1 _
        lassign $sm sx0 _ sx1 _
    }
    foreach part {gt ring dm sm} {
        if {[llength [set $part]] != 4} {fail "$name: no $part found in $child"}
    }
    load $top

    # TERMINALS
    set X0 [expr {$cx0 + $dx}]; set X1 [expr {$cx1 + $dx}]
    set hd [expr {min(0.4, [lindex $dm 3] - [lindex $dm 1])}]
    set hs [expr {min(0.4, [lindex $sm 3] - [lindex $sm 1])}]
    set yd [expr {[mid [lindex $dm 1] [lindex $dm 3]] + $dy}]
    bar $nd [expr {$X0 - 1.4}] [expr {$dx1 + $dx}] $yd $hd [expr {$X0 - 1.4}]
    if {[lsearch -exact $::tagged [string range $name 0 [string last _ $name]-1]] >= 0} {
        box values {*}[internal [expr {$xc + $dx}] $yd [expr {$xc + $dx}] $yd]
        label $nd center m1
    }
    bar $ns [expr {$sx0 + $dx}] [expr {$X1 + 0.6}] [expr {[mid [lindex $sm 1] [lindex $sm 3]] + $dy}] $hs [expr {$X1 + 0.6}]
    set gh [expr {[lindex $gt 3] - [lindex $gt 1] + 0.06}]
    bar $ng [expr {$X0 - 0.6}] [expr {[lindex $gt 2] + $dx}] [expr {[mid [lindex $gt 1] [lindex $gt 3]] + $dy}] $gh [expr {$X0 - 0.6}]
    if {[llength $gb] == 4} {
        bar $ng [expr {[lindex $gb 0] + $dx}] [expr {$X1 + 1.4}] [expr {[mid [lindex $gb 1] [lindex $gb 3]] + $dy}] $gh [expr {$X1 + 1.4}]
    }
    set bx [expr {[lindex $ring 0] + $dx + 0.5}]
    set by [expr {[lindex $ring 1] + $dy}]
    rect m1 [expr {$bx - 0.2}] $by [expr {$bx + 0.2}] [expr {$by + 0.4}]
    via via1 $bx [expr {$by + 0.2}]
    riser $nb $bx [expr {$by + 0.2}]
    return [list [expr {$cx0 + $dx - 1.6}] [expr {$cy0 + $dy}] [expr {$cx1 + $dx + 1.6}] [expr {$cy1 + $dy + 0.4}]]
}

proc place_mim {name size nets x y} {
    lassign $nets ntop nbot
    lassign [generate $name cap_mim_m3_1 $x $y [list w [dict get $size w] l [dict get $size l] nx 1 ny 1]] child top dx dy bbox
    lassign $bbox cx0 cy0 cx1 cy1
    set cap [probe mimcap $cx0 $cy0 $cx1 $cy1]
    if {[llength $cap] != 4} {fail "$name: no MIM layer found in $child"}
    set tp [probe m4,mimcc,via3 [expr {[lindex $cap 0] + 0.5}] [expr {[lindex $cap 1] + 0.5}] [expr {[lindex $cap 2] - 0.5}] [expr {[lindex $cap 3] - 0.5}]]
    set bp [probe m4,via3 [expr {[lindex $cap 2] + 0.3}] $cy0 $cx1 $cy1]
    if {[llength $tp] != 4 || [llength $bp] != 4} {fail "$name: MIM plates not found in $child"}
    load $top
    # top plate riser at the far edge from the bottom plate's, for less stray across the capacitor
    riser $ntop [expr {[lindex $tp 0] + 0.25 + $dx}] [expr {[lindex $tp 3] + $dy - 0.3}] m4
    riser $nbot [expr {[mid [lindex $bp 0] [lindex $bp 2]] + $dx}] [expr {[lindex $bp 3] + $dy - 0.3}] m4
    return [list [expr {$cx0 + $dx}] [expr {$cy0 + $dy}] [expr {$cx1 + $dx}] [expr {$cy1 + $dy}]]
}

proc place_res {name kind size nets x y} {
    lassign $nets na nb nbody
    set params [list w [dict get $size w] l [dict get $size l] m 1 nx 1 guard 1 viagt 100 viagb 0 viagl 0 viagr 0]
    lassign [generate $name $kind [expr {$x + 1.3}] $y $params] child top dx dy bbox
    lassign $bbox cx0 cy0 cx1 cy1
    set ym [mid $cy0 $cy1]
    set ring [probe m1 $cx0 [expr {$cy1 - 0.3}] $cx1 $cy1]
    set ta [probe m1 [expr {$cx0 + 0.3}] $ym [expr {$cx1 - 0.3}] [expr {$cy1 - 0.5}]]
    set tb [probe m1 [expr {$cx0 + 0.3}] [expr {$cy0 + 0.5}] [expr {$cx1 - 0.3}] $ym]
    foreach part {ring ta tb} {
        if {[llength [set $part]] != 4} {fail "$name: no $part found in $child"}
    }
    load $top
    set X0 [expr {$cx0 + $dx}]; set X1 [expr {$cx1 + $dx}]
    bar $na [expr {$X0 - 0.6}] [expr {[lindex $ta 2] + $dx}] [expr {[mid [lindex $ta 1] [lindex $ta 3]] + $dy}] 0.4 [expr {$X0 - 0.6}]
    bar $nb [expr {[lindex $tb 0] + $dx}] [expr {$X1 + 0.6}] [expr {[mid [lindex $tb 1] [lindex $tb 3]] + $dy}] 0.4 [expr {$X1 + 0.6}]
    set bx [expr {[lindex $ring 0] + $dx + 0.5}]
    set by [expr {[lindex $ring 1] + $dy}]
    rect m1 [expr {$bx - 0.2}] $by [expr {$bx + 0.2}] [expr {$by + 0.4}]
    via via1 $bx [expr {$by + 0.2}]
    riser $nbody $bx [expr {$by + 0.2}]
    return [list [expr {$X0 - 1.0}] [expr {$cy0 + $dy}] [expr {$X1 + 1.0}] [expr {$cy1 + $dy + 0.4}]]
}

# DRAW
# Every terminal leaves its guard ring on a metal 1 bar to a via and rises on metal 2 to a metal 3
# line. The first-stage nets and the tail run on short local lines within their rows, joined by
# metal 4 straps. The other nets use a bus of lines above each row, and those in more than one row
# are joined by metal 4 trunks on the left, where the ports are labelled.
load lepca_core
select top cell
erase *

foreach row $rows {
    foreach inst $row {
        if {![info exists count($inst)]} {set count($inst) 0}
        incr count($inst)
    }
}

set y 0.0
set lines {}
set xmax 0.0
foreach row $rows {
    set risers {}
    set boxes {}
    set x 0.0
    set top $y
    foreach inst $row {
        if {![info exists used($inst)]} {set used($inst) 0}
        set name "${inst}_[incr used($inst)]"
        set kind [lindex $device($inst) 0]
        set nets [lrange $device($inst) 1 end]
        set size [unit_size $inst $count($inst)]
        switch -glob $kind {
            cap_mim* {set b [place_mim $name $size $nets $x $y]}
            res_*    {set b [place_res $name $kind $size $nets $x $y]}
            default  {set b [place_mos $name $kind $size $nets $x $y]}
        }
        set x [expr {[lindex $b 2] + $gap}]
        set top [expr {max($top, [lindex $b 3])}]
        lappend boxes [list [lindex $b 0] [lindex $b 2] [lindex $b 3] [string match cap_mim* $kind]]
    }
    set xmax [expr {max($xmax, $x)}]

    # Every first-stage net in the row gets a track below the bus, drawn once all rows are placed.
    set nets [lsort -unique [lmap r $risers {lindex $r 0}]]
    set index [llength [array names rowrisers]]
    set rowrisers($index) $risers
    set rowboxes($index) $boxes
    set yline [expr {$top + 1.2}]
    foreach net $local {
        if {[lsearch -exact $nets $net] >= 0} {set yline [expr {$yline + $pitch}]}
    }
    set rowspan($index) [list [expr {$y + 0.2}] [expr {$yline - 0.6}]]

    # BUS ABOVE THE ROW
    foreach net $order {
        if {[lsearch -exact $nets $net] < 0 || [lsearch -exact $local $net] >= 0} continue
        set w [expr {[lsearch -exact $wide $net] >= 0 ? 1.0 : 0.4}]
        set yl [g [expr {$yline + $w / 2.0}]]
        set xs [rise $net $yl]
        lappend lines [list $net $yl $w [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        set yline [expr {$yline + $w + 0.6}]
    }
    foreach r $risers {
        if {[lsearch -exact [concat $order $local] [lindex $r 0]] < 0} {fail "net [lindex $r 0] is not in the bus order"}
    }
    set y [expr {$yline + 1.5}]
}

# LOCAL NETS
# A local net stays off the trunks. Its rows are joined by an m4 strap at the x that keeps its
# lines shortest. Each line spans only its own terminals and the strap, at the middle height of
# its terminals on the nearest free track, so the risers stay short. The lines may cross devices,
# which hold no metal 3, but keep 1.8 um above a MIM for its plate spacing.
set straps {}
set tracks {}
foreach net $local {
    set spans {}
    foreach index [lsort -integer [array names rowrisers]] {
        set xs [lmap r $rowrisers($index) {if {[lindex $r 0] ne $net} continue; lindex $r 1}]
        if {[llength $xs] > 0} {lappend spans [list $index [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]}
    }
    if {[llength $spans] == 0} continue
    set best {}
    foreach span $spans {
        foreach xs [lrange $span 1 2] {
            set cost 0.0
            foreach m $spans {set cost [expr {$cost + max([lindex $m 2], $xs) - min([lindex $m 1], $xs)}]}
            if {$best eq "" || $cost < [lindex $best 1] - 0.01} {set best [list $xs $cost]}
        }
    }
    set xs [lindex $best 0]
    foreach s $straps {
        if {abs([lindex $s 0] - $xs) < 1.2} {set xs [expr {[lindex $s 0] + 1.2}]}
    }
    set ys {}
    foreach span $spans {
        lassign $span index xa xb
        set xa [expr {min($xa, $xs)}]; set xb [expr {max($xb, $xs, $xa + 1.0)}]
        set ry [lsort -real [lmap r $rowrisers($index) {if {[lindex $r 0] ne $net} continue; lindex $r 2}]]
        set y0 [lindex $ry [expr {[llength $ry] / 2}]]
        foreach b $rowboxes($index) {
            lassign $b bx0 bx1 btop mim
            if {$mim && $bx0 < $xb + 2.0 && $bx1 > $xa - 2.0} {set y0 [expr {max($y0, $btop + 1.8)}]}
        }
        set free 0
        foreach k {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 8 9 10} {
            set yl [g [expr {$y0 + $k * $pitch}]]
            if {$yl < [lindex $rowspan($index) 0] || $yl > [lindex $rowspan($index) 1]} continue
            set free 1
            foreach t $tracks {
                lassign $t tindex ty ta tb
                if {$tindex == $index && $ta < $xb + 1.5 && $tb > $xa - 1.5 && abs($ty - $yl) < $pitch - 0.01} {set free 0}
            }
            if {$free} break
        }
        if {!$free} {fail "no free track for $net in row $index"}
        set risers $rowrisers($index)
        rise $net $yl
        rect m3 [expr {$xa - 0.25}] [expr {$yl - 0.2}] [expr {$xb + 0.25}] [expr {$yl + 0.2}]
        lappend tracks [list $index $yl $xa $xb]
        lappend ys $yl
    }
    if {[llength $spans] > 1} {
        foreach yl $ys {via via3 $xs $yl}
        set ya [tcl::mathfunc::min {*}$ys]; set yb [tcl::mathfunc::max {*}$ys]
        rect m4 [expr {$xs - 0.3}] [expr {$ya - 0.25}] [expr {$xs + 0.3}] [expr {$yb + 0.25}]
        lappend straps [list $xs]
    }
}

# TRUNKS
set xtrunk -2.0
foreach net $order {
    set mine {}
    foreach l $lines {if {[lindex $l 0] eq $net} {lappend mine $l}}
    if {[llength $mine] == 0} continue
    set w [expr {[lsearch -exact $wide $net] >= 0 ? 2.0 : 0.6}]
    if {[llength $mine] > 1 || [lsearch -exact $ports $net] >= 0} {
        set xt [g [expr {$xtrunk - $w / 2.0}]]
        set xtrunk [expr {$xtrunk - $w - 0.8}]
        set ys {}
        foreach l $mine {
            lassign $l _ yl lw xa xb
            rect m3 [expr {$xt - 0.25}] [expr {$yl - $lw / 2.0}] $xb [expr {$yl + $lw / 2.0}]
            via via3 $xt $yl
            if {$lw > 0.5} {via via3 $xt [expr {$yl - 0.25}]; via via3 $xt [expr {$yl + 0.25}]}
            lappend ys $yl
        }
        set ya [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
        set yb [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
        rect m4 [expr {$xt - $w / 2.0}] $ya [expr {$xt + $w / 2.0}] $yb
        set trunk($net) [list $xt $ya $yb $w]
    } else {
        lassign [lindex $mine 0] _ yl lw xa xb
        rect m3 [expr {$xa - 0.25}] [expr {$yl - $lw / 2.0}] [expr {max($xb, $xa + 1.0)}] [expr {$yl + $lw / 2.0}]
    }
}

# LABELS
# the held reference is named in the extracted netlist, so the benches can give it a DC path
foreach net $named {
    if {![info exists trunk($net)]} {fail "net $net has no trunk to label"}
    lassign $trunk($net) xt ya yb w
    box [g [expr {$xt - 0.2}]]um [g [expr {$yb - 1.0}]]um [g [expr {$xt + 0.2}]]um [g [expr {$yb - 0.6}]]um
    label $net center m4
}

# PORTS
set index 0
foreach net $ports {
    if {![info exists trunk($net)]} {fail "port $net has no trunk"}
    lassign $trunk($net) xt ya yb w
    box [g [expr {$xt - 0.2}]]um [g [expr {$yb - 1.0}]]um [g [expr {$xt + 0.2}]]um [g [expr {$yb - 0.6}]]um
    label $net center m4
    port make [incr index]
}

select top cell
puts "lepca_core: [box width] x [box height] internal units, [llength [cellname list children lepca_core]] cells"
file mkdir build/layout
gds write build/layout/lepca_core.gds
quit -noprompt
