# first integrator drawn with the kit's magic device generators into build/layout/integ1.gds
# every coordinate below is in magic internal units, 200 to the micron

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir $build

drc off
units internal
snap internal
load integ1

proc u {microns} {expr {int(round($microns * 200))}}

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# generators

# each device is made far to the left, measured by the named layer, then moved
set scratch [u -2000]
set count 0

proc generate {model layer parameters {turn 0}} {
    global scratch count
    set x [expr {$scratch - [incr count] * [u 100]}]
    box values $x 0 $x 0
    magic::gencell sky130::sky130_fd_pr__$model g$count {*}$parameters
    select cell g$count
    if {$turn} {
        rotate 90
        select clear
        select cell g$count
    }
    set cell [box values]
    select clear
    select area $layer
    set shape [select bbox]
    select clear
    return [list g$count $cell $shape]
}

proc place {generated x y} {
    lassign $generated name cell shape
    select cell $name
    move to [expr {$x - [lindex $shape 0] + [lindex $cell 0]}] \
        [expr {$y - [lindex $shape 1] + [lindex $cell 1]}]
    select clear
}

# channels

# a channel holds one horizontal track a net; each pin is a vertical from
# a device terminal to its track with a via at the crossing
array set style {
    device {margin 80 pitch 100 track metal2 width 60 riser via2 risersize 56
        drop metal1 dropwidth 46 via via1 viasize 52 pad {metal1 52 64}}
    bottom {margin 160 pitch 160 track metal4 width 80 riser via3 risersize 64
        drop metal3 dropwidth 200 via via3 viasize 64 pad {}}
    top {margin 160 pitch 160 track metal3 width 80 riser via3 risersize 64
        drop metal4 dropwidth 200 via via3 viasize 64 pad {}}
}

proc channel {kind nets} {
    global y channels base kinds order style
    set name c[llength $channels]
    lappend channels $name
    set base($name) $y
    set kinds($name) $kind
    set order($name) [arrange [lsort -unique $nets]]
    set y [expr {$y + 2 * [dict get $style($kind) margin] \
        + [llength $order($name)] * [dict get $style($kind) pitch]}]
    return $name
}

# OTA1's gate lines in and ip get mirrored neighbours that hold still: in
# the switch channel VSS, in, ip, VCMI from the bottom, above the input pair
# in, tail, ip. A clock line beside one of them alone puts a charge into it
# at each chopper swap, which the input chopper turns into offset
proc arrange {nets} {
    if {"in" ni $nets || "ip" ni $nets} {return $nets}
    if {"tail" in $nets} {
        set flanked {in tail ip}
    } else {
        set flanked {VSS in ip VCMI}
    }
    return [concat $flanked [lmap net $nets {if {$net in $flanked} continue; set net}]]
}

proc track {name net} {
    global base kinds order style
    set s $style($kinds($name))
    set index [lsearch -exact $order($name) $net]
    if {$index < 0} {error "net $net has no track in channel $name"}
    expr {$base($name) + [dict get $s margin] + $index * [dict get $s pitch] \
        + [dict get $s pitch] / 2}
}

proc pin {name net x y} {
    global pins
    lappend pins($name) [list $net $x $y]
}

# device rows

# a row is {well tap devices}; a device is {name model W L fingers a gate b},
# with net a on the even diffusion columns and b on the odd ones; a resistor
# has no gate and lies along the row with a at its left head
proc row {axis well tapnet devices} {
    global y rows
    set sd {}
    set gates {}
    foreach device $devices {
        lassign $device name model w l nf a g b
        lappend sd $a $b
        if {$g ne ""} {lappend gates $g}
    }
    set below [channel device [concat $sd $tapnet]]

    # devices bottom-aligned on their diffusion, centred on the axis
    set diffusion [expr {$well eq "nmos" ? "ndiff" : "pdiff"}]
    set gap [u 0.6]
    set width [expr {-$gap}]
    set made {}
    foreach device $devices {
        lassign $device name model w l nf a g b
        if {$g eq ""} {
            set generated [generate $model xpc [list w $w l $l guard 0] 1]
        } else {
            set generated [generate $model $diffusion \
                [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]]
        }
        lassign [lindex $generated 2] x0 y0 x1 y1
        lappend made $generated
        incr width [expr {$x1 - $x0 + $gap}]
    }
    set tap [expr {$y + [u 0.3]}]
    set bottom [expr {$tap + [u 1.0]}]
    set x [expr {$axis - $width / 2}]
    set left $x
    set top $bottom
    set pending {}
    foreach device $devices generated $made {
        lassign $device name model w l nf a g b
        place $generated $x $bottom
        lassign [lindex $generated 2] x0 y0 x1 y1
        set dtop [expr {$bottom + $y1 - $y0}]
        set top [expr {max($top, $dtop)}]

        # resistor heads are 2.16 um long, each dropped from its middle
        if {$g eq ""} {
            pin $below $a [expr {$x + [u 1.08]}] [expr {$bottom + 10}]
            pin $below $b [expr {$x + $x1 - $x0 - [u 1.08]}] [expr {$bottom + 10}]
            incr x [expr {$x1 - $x0 + $gap}]
            continue
        }

        set pitch [expr {[u $l] + 58}]
        for {set i 0} {$i <= $nf} {incr i} {
            set cx [expr {$x + 29 + $i * $pitch}]
            pin $below [expr {$i % 2 ? $b : $a}] $cx [expr {$bottom + 10}]
        }

        # gate contacts joined by a bar above the diffusion
        set g0 [expr {$x + 29 + $pitch / 2}]
        set g1 [expr {$g0 + ($nf - 1) * $pitch}]
        rect metal1 [expr {$g0 - 20}] [expr {$dtop + 41}] [expr {$g1 + 20}] [expr {$dtop + 78}]
        lappend pending [list $g [expr {$g0 + ($nf / 2) * $pitch}] [expr {$dtop + 60}]]
        incr x [expr {$x1 - $x0 + $gap}]
    }
    set right [expr {$x - $gap}]

    # taps under the row, and above it where the diffusion would sit more
    # than the latch-up distance from the lower strip
    set taps [list $below $tap]
    set y [expr {$top + [u 0.6]}]
    set welltop [expr {$top + [u 0.8]}]
    if {$top - $bottom > [u 10]} {
        set at [expr {$top + [u 0.9]}]
        lappend taps above $at
        set welltop [expr {$at + 94 + [u 0.4]}]
        set y [expr {$welltop + [u 0.2]}]
        lappend gates $tapnet
    }
    set above [channel device $gates]
    foreach gate $pending {pin $above {*}$gate}
    if {$well eq "nmos"} {
        set layers {psd psc}
    } else {
        set layers {nsd nsc}
        rect nwell [expr {$left - [u 2.0]}] [expr {$tap - [u 0.4]}] \
            [expr {$right + [u 1.0]}] $welltop
    }
    foreach {name at} $taps {
        if {$name eq "above"} {set name $above}
        rect [lindex $layers 0] [expr {$left - [u 1.5]}] $at [expr {$right + [u 0.5]}] [expr {$at + 94}]
        rect [lindex $layers 1] [expr {$left - [u 1.3]}] [expr {$at + 30}] [expr {$right + [u 0.3]}] [expr {$at + 64}]
        rect locali [expr {$left - [u 1.4]}] [expr {$at + 22}] [expr {$right + [u 0.4]}] [expr {$at + 72}]
        set tx [expr {$left - [u 1.0]}]
        square mcon $tx [expr {$at + 47}] 34
        rect metal1 [expr {$tx - 23}] [expr {$at + 18}] [expr {$tx + 23}] [expr {$at + 76}]
        pin $name $tapnet $tx [expr {$at + 47}]
    }
    lappend rows [list $left $right]
}

# a p+ ring around a region, tied to VSS in the region's first channel
proc ring {x0 y0 x1 y1 first} {
    foreach {layer inset} {psd 0 psc 30 locali 10 mcon 30 metal1 18} {
        set a [expr {$x0 + $inset}]
        set b [expr {$y0 + $inset}]
        set c [expr {$x1 - $inset}]
        set d [expr {$y1 - $inset}]
        set t [expr {94 - 2 * $inset}]
        rect $layer $a $b $c [expr {$b + $t}]
        rect $layer $a [expr {$d - $t}] $c $d
        rect $layer $a $b [expr {$a + $t}] $d
        rect $layer [expr {$c - $t}] $b $c $d
    }
    pin $first VSS [expr {$x0 + [u 1.0]}] [expr {$y0 + 47}]
}

proc region {axis rows} {
    global y
    set y0 $y
    set y [expr {$y + [u 1.5]}]
    set start [llength $::channels]
    set ::rows {}
    foreach r $rows {row $axis {*}$r}
    set left [tcl::mathfunc::min {*}[lmap r $::rows {lindex $r 0}]]
    set right [tcl::mathfunc::max {*}[lmap r $::rows {lindex $r 1}]]
    set y [expr {$y + [u 1.0]}]
    ring [expr {$left - [u 3.0]}] $y0 [expr {$right + [u 2.0]}] $y c$start
    set ::extent [expr {max($::extent, $right + [u 2.0])}]
    set y [expr {$y + [u 2.0]}]
}

# capacitor rows

# a unit is {W top bottom}; its top plate leaves downwards in metal4 to the
# channel below, its bottom plate upwards in metal3 to the channel above
proc caprow {x units} {
    global y
    set below [channel top [lmap unit $units {lindex $unit 1}]]
    set plate [expr {$y + [u 1.0]}]
    set top $plate
    set drops {}
    foreach unit $units {
        lassign $unit w t b
        set generated [generate cap_mim_m3_1 mimcap [list w $w l $w]]
        lassign [lindex $generated 1] c0 c1 c2 c3
        lassign [lindex $generated 2] m0 m1 m2 m3
        set mx [expr {$x + $m0 - $c0}]
        set my [expr {$plate + $m1 - $c1}]
        place $generated $mx $my
        set cx [expr {$mx + ($m2 - $m0) / 2}]
        pin $below $t $cx [expr {$my + 100}]
        lappend drops [list $b $cx [expr {$my + $m3 - $m1 - 100}]]
        set top [expr {max($top, $plate + $c3 - $c1)}]
        incr x [expr {$c2 - $c0 + [u 1.5]}]
    }
    set y [expr {$top + [u 1.0]}]
    set above [channel bottom [lmap unit $units {lindex $unit 2}]]
    foreach drop $drops {pin $above {*}$drop}
    return [expr {$x - [u 1.5]}]
}

# 7 x 7 common centroid: Ci1 of each side on a checkerboard, the small
# capacitors around the spare unit at the centre, dummies around the array
proc unit {r c} {
    if {$r == 0 || $r == 8 || $c == 0 || $c == 8} {return {VSS VSS}}
    set i [expr {$r - 1}]
    set j [expr {$c - 1}]
    if {$i == 3 && $j == 3} {return {VSS VSS}}
    if {abs($i - 3) <= 1 && abs($j - 3) <= 1} {
        switch -- $i$j {
            22 - 44 {return {tp bsp}}
            24 - 42 {return {tp brp}}
            23 - 43 {return {tn bsn}}
            32 - 34 {return {tn brn}}
        }
    }
    if {($i + $j) % 2} {return {sn outp}}
    return {sp outn}
}

# channel drawing and risers

proc draw {risers xswitch} {
    global pins kinds style order reach
    foreach name [array names pins] {
        set kind $kinds($name)
        dict with style($kind) {}
        array unset span
        foreach p $pins($name) {
            lassign $p net x y0
            set ty [track $name $net]
            set hw [expr {$dropwidth / 2}]
            set end [expr {$ty + ($ty > $y0 ? 1 : -1) * ($viasize / 2 + 30)}]
            rect $drop [expr {$x - $hw}] $y0 [expr {$x + $hw}] $end
            if {$pad ne ""} {
                lassign $pad layer pw ph
                rect $layer [expr {$x - $pw / 2}] [expr {$ty - $ph / 2}] \
                    [expr {$x + $pw / 2}] [expr {$ty + $ph / 2}]
            }
            square $via $x $ty $viasize
            lappend span($net) $x
        }
        foreach net $order($name) {
            set ty [track $name $net]
            set x0 [expr {[tcl::mathfunc::min {*}$span($net)] - 80}]
            set x1 [expr {[tcl::mathfunc::max {*}$span($net)] + 80}]
            set lo [expr {$ty - $width / 2}]
            set hi [expr {$ty + $width / 2}]
            if {![dict exists $risers $net]} {
                rect $track $x0 $lo $x1 $hi
                continue
            }
            set rx [dict get $risers $net]
            if {$kind eq "top"} {
                # metal3 crosses the risers, so the track moves to metal4 first
                rect metal3 $x0 $lo [expr {$xswitch + 72}] $hi
                square via3 $xswitch $ty 64
                rect metal4 [expr {$xswitch - 72}] $lo [expr {$rx + 80}] $hi
            } else {
                rect $track $x0 $lo [expr {$rx + 80}] $hi
            }
            square $riser $rx $ty $risersize
            lappend reach($net) $ty
        }
    }
}

# device rows, bottom row first; W and L per finger in um as in the leaf
# cells, fingers = mult, so that netgen sums the fingers back to the schematic

# sw_n switches and the input chopper, the chopper pairs mirrored about the axis
set switch_n {nmos VSS {
    {s6p nfet_01v8 1 0.15 1 brp db VSS}
    {s7p nfet_01v8 1 0.15 1 sp rst VCMI}
    {s2p nfet_01v8 1 0.15 1 tp ck2 sp}
    {s1p nfet_01v8 1 0.15 1 tp ck1 VCMI}
    {in1 nfet_01v8 1 0.15 1 ip ch1 sp}
    {in3 nfet_01v8 1 0.15 1 in ch2 sp}
    {in4 nfet_01v8 1 0.15 1 sn ch2 ip}
    {in2 nfet_01v8 1 0.15 1 sn ch1 in}
    {s1n nfet_01v8 1 0.15 1 VCMI ck1 tn}
    {s2n nfet_01v8 1 0.15 1 sn ck2 tn}
    {s7n nfet_01v8 1 0.15 1 VCMI rst sn}
    {s6n nfet_01v8 1 0.15 1 VSS da brn}
}}

# sw_tg gates: clock inverter and pass device of each, p side left of the axis
set gates {
    s5p brp VREF da
    s4p bsp INP ck2d
    s3p bsp INN ck1d
    s8 outp outn rst
    s3n INP bsn ck1d
    s4n INN bsn ck2d
    s5n VREF brn db
}
set gate_n {}
set gate_p {}
foreach {name a b clock} $gates {
    lappend gate_n [list i$name nfet_01v8 0.5 0.15 1 ckb$name $clock VSS] \
        [list t$name nfet_01v8_lvt 2 0.15 1 $a $clock $b]
    lappend gate_p [list i$name pfet_01v8 1 0.15 1 ckb$name $clock VDD] \
        [list t$name pfet_01v8_lvt 4 0.35 1 $a ckb$name $b]
}

# output chopper (o) centred on the axis between the two halves of the cmfb (f)
set chopper_n {nmos VSS {
    {f21 nfet_01v8 0.5 0.15 1 fb1 ch1 VSS}
    {f1 nfet_01v8_lvt 2 0.15 1 outp ch1 ap}
    {f6 nfet_01v8_lvt 2 0.15 1 ap ch2 VOCM}
    {f16 nfet_01v8_lvt 2 0.15 1 bp ch1 VOCM}
    {f11 nfet_01v8_lvt 2 0.15 1 outp ch2 bp}
    {f5 nfet_01v8_lvt 4 0.15 1 a ch1 vcmc}
    {f10 nfet_01v8_lvt 4 0.15 1 a ch2 vbn}
    {o9 nfet_01v8 0.5 0.15 1 ob1 ch1 VSS}
    {o1 nfet_01v8_lvt 8 0.15 1 op ch1 outp}
    {o5 nfet_01v8_lvt 8 0.15 1 on ch2 outp}
    {o7 nfet_01v8_lvt 8 0.15 1 outn ch2 op}
    {o3 nfet_01v8_lvt 8 0.15 1 outn ch1 on}
    {o10 nfet_01v8 0.5 0.15 1 VSS ch2 ob2}
    {f20 nfet_01v8_lvt 4 0.15 1 vbn ch1 b}
    {f15 nfet_01v8_lvt 4 0.15 1 vcmc ch2 b}
    {f13 nfet_01v8_lvt 2 0.15 1 bn ch2 outn}
    {f18 nfet_01v8_lvt 2 0.15 1 VOCM ch1 bn}
    {f8 nfet_01v8_lvt 2 0.15 1 VOCM ch2 an}
    {f3 nfet_01v8_lvt 2 0.15 1 an ch1 outn}
    {f22 nfet_01v8 0.5 0.15 1 VSS ch2 fb2}
}}

# W = 16 pass devices as two fingers of 8
set chopper_p {pmos VDD {
    {f21 pfet_01v8 1 0.15 1 fb1 ch1 VDD}
    {f1 pfet_01v8_lvt 4 0.35 1 outp fb1 ap}
    {f6 pfet_01v8_lvt 4 0.35 1 ap fb2 VOCM}
    {f16 pfet_01v8_lvt 4 0.35 1 bp fb1 VOCM}
    {f11 pfet_01v8_lvt 4 0.35 1 outp fb2 bp}
    {o9 pfet_01v8 1 0.15 1 ob1 ch1 VDD}
    {o1 pfet_01v8_lvt 8 0.35 2 op ob1 outp}
    {o5 pfet_01v8_lvt 8 0.35 2 on ob2 outp}
    {o7 pfet_01v8_lvt 8 0.35 2 op ob2 outn}
    {o3 pfet_01v8_lvt 8 0.35 2 on ob1 outn}
    {o10 pfet_01v8 1 0.15 1 VDD ch2 ob2}
    {f13 pfet_01v8_lvt 4 0.35 1 bn fb2 outn}
    {f18 pfet_01v8_lvt 4 0.35 1 VOCM fb1 bn}
    {f8 pfet_01v8_lvt 4 0.35 1 VOCM fb2 an}
    {f3 pfet_01v8_lvt 4 0.35 1 an fb1 outn}
    {f22 pfet_01v8 1 0.15 1 VDD ch2 fb2}
}}

# ota1: sources, sinks and cascodes in ABBA halves, the odd-finger halves
# mirrored; the sinks in three rows, each with its share of both sides; the
# devices of OTA1's own gate lines at the row ends, the two resistors below
set ota {
    {nmos VSS {
        {r2 res_high_po_0p35 0.35 26 1 nr {} VSS}
        {r1 res_high_po_0p35 0.35 24 1 VDD {} pr}
    }}
    {nmos VSS {
        {d nfet_01v8 8 4 1 VSS VSS VSS}
        {m3a nfet_01v8 8 4 4 VSS vbn1 fn}
        {m4a nfet_01v8 8 4 4 VSS vbn1 fp}
        {m7 nfet_01v8 4 2 5 VSS vcmc fn}
        {m8 nfet_01v8 4 2 5 fp vcmc VSS}
        {m4b nfet_01v8 8 4 4 VSS vbn1 fp}
        {m3b nfet_01v8 8 4 4 VSS vbn1 fn}
        {d nfet_01v8 8 4 1 VSS VSS VSS}
    }}
    {nmos VSS {
        {d nfet_01v8 8 4 1 VSS VSS VSS}
        {m20a nfet_01v8 8 4 2 VSS vbn1 vbn1}
        {m4c nfet_01v8 8 4 4 VSS vbn1 fp}
        {m3c nfet_01v8 8 4 4 VSS vbn1 fn}
        {m3d nfet_01v8 8 4 4 VSS vbn1 fn}
        {m4d nfet_01v8 8 4 4 VSS vbn1 fp}
        {m20b nfet_01v8 8 4 2 VSS vbn1 vbn1}
        {d nfet_01v8 8 4 1 VSS VSS VSS}
    }}
    {nmos VSS {
        {d nfet_01v8 8 4 1 VSS VSS VSS}
        {m13 nfet_01v8 4 2 1 VSS vbn vbp1}
        {m3e nfet_01v8 8 4 4 VSS vbn1 fn}
        {m4e nfet_01v8 8 4 4 VSS vbn1 fp}
        {m4f nfet_01v8 8 4 4 VSS vbn1 fp}
        {m3f nfet_01v8 8 4 4 VSS vbn1 fn}
        {m15 nfet_01v8 4 2 1 vbpc1 vbn VSS}
        {d nfet_01v8 8 4 1 VSS VSS VSS}
    }}
    {nmos VSS {
        {d nfet_01v8 8 1 1 VSS VSS VSS}
        {m5a nfet_01v8 8 1 9 fn vbnc1 on}
        {m6a nfet_01v8 8 1 9 fp vbnc1 op}
        {m6b nfet_01v8 8 1 9 op vbnc1 fp}
        {m5b nfet_01v8 8 1 9 on vbnc1 fn}
        {m18 nfet_01v8 8 1 3 nr vbnc1 vbnc1}
        {d nfet_01v8 8 1 1 VSS VSS VSS}
    }}
    {pmos tail {
        {d pfet_01v8_lvt 20 1 1 tail tail tail}
        {m1a pfet_01v8_lvt 20 1 2 tail ip fn}
        {m2a pfet_01v8_lvt 20 1 2 tail in fp}
        {m2b pfet_01v8_lvt 20 1 2 tail in fp}
        {m1b pfet_01v8_lvt 20 1 2 tail ip fn}
        {d pfet_01v8_lvt 20 1 1 tail tail tail}
    }}
    {pmos VDD {
        {d pfet_01v8 8 1 1 VDD VDD VDD}
        {m16a pfet_01v8 8 1 2 pr vbpc1 vbpc1}
        {m11a pfet_01v8 8 1 12 pa vbpc1 on}
        {m12a pfet_01v8 8 1 12 pb vbpc1 op}
        {m12b pfet_01v8 8 1 12 pb vbpc1 op}
        {m11b pfet_01v8 8 1 12 pa vbpc1 on}
        {m16b pfet_01v8 8 1 2 pr vbpc1 vbpc1}
        {d pfet_01v8 8 1 1 VDD VDD VDD}
    }}
    {pmos VDD {
        {d pfet_01v8 8 2 1 VDD VDD VDD}
        {m0a pfet_01v8 8 2 5 VDD vbp tail}
        {m9a pfet_01v8 8 2 6 VDD vbp1 pa}
        {m10a pfet_01v8 8 2 6 VDD vbp1 pb}
        {m10b pfet_01v8 8 2 6 VDD vbp1 pb}
        {m9b pfet_01v8 8 2 6 VDD vbp1 pa}
        {m0b pfet_01v8 8 2 5 tail vbp VDD}
        {d pfet_01v8 8 2 1 VDD VDD VDD}
    }}
    {pmos VDD {
        {d pfet_01v8 8 2 1 VDD VDD VDD}
        {m19 pfet_01v8 8 2 1 VDD vbp vbn1}
        {m14a pfet_01v8 8 2 2 VDD vbp1 vbp1}
        {m10c pfet_01v8 8 2 6 VDD vbp1 pb}
        {m9c pfet_01v8 8 2 6 VDD vbp1 pa}
        {m9d pfet_01v8 8 2 6 VDD vbp1 pa}
        {m10d pfet_01v8 8 2 6 VDD vbp1 pb}
        {m14b pfet_01v8 8 2 2 VDD vbp1 vbp1}
        {m17 pfet_01v8 8 2 1 vbnc1 vbp VDD}
        {d pfet_01v8 8 2 1 VDD VDD VDD}
    }}
}

# floorplan: capacitor array, switches above it, OTA on top, risers on the right

# a failed step must stop make, not leave magic at its prompt
set failed [catch {
    set ports {INP INN VREF VCMI VOCM outp outn vbn vbnc vbp vbpc ck1 ck1d ck2 ck2d ch1 ch2 da db rst VDD VSS}
    set channels {}
    set y 0
    set extent 0

    for {set r 0} {$r < 9} {incr r} {
        set units {}
        for {set c 0} {$c < 9} {incr c} {lappend units [list 22.2 {*}[unit $r $c]]}
        set extent [caprow 0 $units]
    }
    set xswitch [expr {$extent + [u 1.0]}]

    # the device regions sit over the right of the array, near the risers;
    # the OTA's axis lies further left, so that its widest row stays within
    # the array's width
    set axis [expr {$extent - [u 36]}]
    set otaaxis [expr {$extent - [u 58]}]

    # cmfb sampling capacitors of 10 um, the two 22.4 um decoupling
    # capacitors of OTA1 to their left
    caprow [expr {$axis - [u 76.52]}] {{22.4 vbn VSS} {22.4 vbnc VSS}
        {10 ap a} {10 an a} {10 bp b} {10 bn b}}
    set y [expr {$y + [u 3.0]}]

    region $axis [list $switch_n [list nmos VSS $gate_n] $chopper_n \
        [list pmos VDD $gate_p] $chopper_p]
    region $otaaxis $ota

    # risers: a metal3 line for each net that leaves its channel or is a port;
    # those of in and ip first, between a VSS and a VDD riser that run their
    # whole length, so that no clock riser lies beside either
    set seen {}
    foreach name $channels {lappend seen {*}$order($name)}
    set risers {}
    set x [expr {$extent + [u 3.0]}]
    set shielded {VSS in ip VDD}
    foreach net [concat $shielded [lsort -unique $seen]] {
        if {[dict exists $risers $net]} {continue}
        if {[llength [lsearch -all -exact $seen $net]] > 1 || $net in $ports} {
            dict set risers $net $x
            incr x 160
        }
    }
    draw $risers $xswitch
    set gatelines [concat $reach(in) $reach(ip)]
    foreach net {VSS VDD} {
        lappend reach($net) [tcl::mathfunc::min {*}$gatelines] [tcl::mathfunc::max {*}$gatelines]
    }

    # OTA1 makes its own cascode gate lines and leaves vbpc unused, so that
    # port is a bare stub at the top
    foreach net $ports {
        if {![dict exists $risers $net]} {
            dict set risers $net $x
            incr x 160
            set reach($net) [expr {$y - [u 2.0]}]
        }
    }
    dict for {net rx} $risers {
        set lo [expr {[tcl::mathfunc::min {*}$reach($net)] - 100}]
        set hi [expr {[tcl::mathfunc::max {*}$reach($net)] + 100}]
        rect metal3 [expr {$rx - 40}] $lo [expr {$rx + 40}] $hi
        if {$net in $ports} {
            box values [expr {$rx - 40}] [expr {$hi - 80}] [expr {$rx + 40}] $hi
            label $net c metal3
            port make
        }
    }

    select top cell
    gds write [file join $build integ1.gds]
    puts "integ1: [llength $channels] channels, [dict size $risers] risers"
} message]
if {$failed} {
    puts stderr "integ1: $message"
    exit 1
}
quit -noprompt
