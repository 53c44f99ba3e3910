# Integrator A in one row of kit-generated devices under a channel of Metal3 tracks (make layout)

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir [file join $out mag]
cd [file join $out mag]
drc off
snap internal

# Every device stands on y = 0 with its gate and lower terminals at the bottom, and every net
# has one horizontal Metal3 track in a channel above the transistors. Drains, sources and upper
# resistor ends reach it on Metal2, gates and lower resistor ends on Metal4, capacitor plates on
# Metal5 and TopMetal1.
set gap 2.4
set track_width 0.42
set track_space 1.2
set supply_width 2.0
set cut 0.3
set cursor 0.0
set generated 0

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# A cut with its pads. The upper pad defaults to 0.42 um, which meets the minimum metal area.
proc via {layer x y size {lower 0.3} {upper 0.42}} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6}}
    foreach metal [dict get $metals $layer] pad [list $lower $upper] {
        set h [expr {0.5 * max($pad, $size)}]
        rect $metal [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    set h [expr {0.5 * $size}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# generated cells, one per distinct size
proc device_cell {kind params} {
    global cells generated
    set key "$kind $params"
    if {[info exists cells($key)]} {
        return $cells($key)
    }
    incr generated
    load scratch$generated
    box 0 0 0 0
    magic::gencell sg13g2::$kind unit {*}$params
    set def [lindex [cellname list children scratch$generated] 0]
    load $def
    save $def
    select top cell
    set bbox [box values]

    set scale 0.01
    set labels {}
    set file [open $def.mag]
    foreach line [split [read $file] "\n"] {
        if {[string match "magscale 1 2" $line]} {
            set scale 0.005
        }
        if {[string match "rlabel *" $line] || [string match "flabel *" $line]} {
            set fields [split [string trim $line]]
            if {[string match "flabel *" $line]} {
                set fields [lrange $fields 1 end]
            }
            set x [expr {0.5 * ([lindex $fields 2] + [lindex $fields 4])}]
            set y [expr {0.5 * ([lindex $fields 3] + [lindex $fields 5])}]
            lappend labels [list [lindex $fields end] $x $y]
        }
    }
    close $file

    set found {}
    foreach label $labels {
        lappend found [list [lindex $label 0] [expr {[lindex $label 1] * $scale}] [expr {[lindex $label 2] * $scale}]]
    }
    set cells($key) [list $def $bbox $found]
    return $cells($key)
}

proc label_at {labels pattern} {
    set hits {}
    foreach label $labels {
        if {[string match $pattern [lindex $label 0]]} {
            lappend hits $label
        }
    }
    return $hits
}

# Place one device at the cursor and record its terminals as {net x y layer}, with the
# capacitor's upper edge as a fifth item.
# nets: MOS {d g s b}, rppd {a b bulk}, cap_cmim {top bottom}
proc place {name kind params nets} {
    global cursor gap terminals
    lassign [device_cell $kind $params] def bbox labels
    lassign $bbox llx lly urx ury
    set x [expr {$cursor - $llx}]
    set y [expr {$::lift > 0 && $kind ne "rppd" ? $::lift - $ury : -$lly}]
    load integrator
    box 0 0 0 0
    getcell $def child 0 0 parent $x $y
    identify $name
    set cursor [expr {$cursor + $urx - $llx + $gap}]
    set ceiling [expr {$y + $ury}]
    if {$kind ne "rppd" && !($kind eq "cap_cmim" && [dict get $params w] > 25)} {
        set ::row_top [expr {max($::row_top, $ceiling)}]
    }

    switch -glob $kind {
        sg13_lv_* {
            lassign $nets drain gate source bulk
            set stripes {}
            foreach label [concat [label_at $labels D*] [label_at $labels S*]] {
                lappend stripes [lindex $label 1]
            }
            set stripes [lsort -real -unique $stripes]
            set ys [lindex [lindex [label_at $labels D*] 0] 2]
            set nf [dict get $params nf]
            set pitch [expr {[lindex $stripes 1] - [lindex $stripes 0]}]
            set first [expr {$x + [lindex $stripes 0]}]
            set ys [expr {$y + $ys}]
            set yg [expr {$y + [lindex [lindex [label_at $labels G*] 0] 2]}]
            if {$nf < 3} {
                for {set k 0} {$k <= $nf} {incr k} {
                    set net [expr {$k % 2 ? $source : $drain}]
                    lappend terminals [list $net [expr {$first + $k * $pitch}] $ys m2]
                }
                lappend terminals [list $gate [expr {$first + 0.5 * $pitch}] $yg m4]
            } else {
                # Wider devices join their drains and sources on Metal3 straps just above the
                # device and send one riser each to the channel, which keeps the long risers
                # of a finger array from coupling drain to source.
                set drain_y [expr {$y + $ury + 1.0}]
                set source_y [expr {$y + $ury + 2.0}]
                set last_source [expr {$nf % 2 ? $nf : $nf - 1}]
                for {set k 0} {$k <= $nf} {incr k} {
                    set sx [expr {$first + $k * $pitch}]
                    set strap_y [expr {$k % 2 ? $source_y : $drain_y}]
                    rect m2 [expr {$sx - 0.1}] $ys [expr {$sx + 0.1}] $strap_y
                    via via2 $sx $strap_y $::cut
                }
                set last_drain [expr {$nf % 2 ? $nf - 1 : $nf}]
                rect m3 [expr {$first - 0.15}] [expr {$drain_y - 0.15}] [expr {$first + $last_drain * $pitch + 0.15}] [expr {$drain_y + 0.15}]
                rect m3 [expr {$first + $pitch - 0.15}] [expr {$source_y - 0.15}] [expr {$first + $last_source * $pitch + 0.15}] [expr {$source_y + 0.15}]
                lappend terminals [list $drain $first $drain_y m3]
                lappend terminals [list $source [expr {$first + $last_source * $pitch}] $source_y m3]
                lappend terminals [list $gate [expr {$first + 1.5 * $pitch}] $yg m4]
            }
            set b [lindex [label_at $labels B] 0]
            set inset [expr {[lindex $b 2] - $lly}]
            lappend terminals [list $bulk [expr {$x + $llx + $inset}] [expr {$y + $ury - $inset}] ring]
        }
        rppd {
            lassign $nets top bottom bulk
            set r1 [lindex [label_at $labels R1] 0]
            set r2 [lindex [label_at $labels R2] 0]
            lappend terminals [list $top [expr {$x + [lindex $r1 1]}] [expr {$y + [lindex $r1 2]}] m2]
            lappend terminals [list $bottom [expr {$x + [lindex $r2 1]}] [expr {$y + [lindex $r2 2]}] m4]
            set b [lindex [label_at $labels B] 0]
            set inset [expr {[lindex $b 2] - $lly}]
            lappend terminals [list $bulk [expr {$x + $llx + $inset}] [expr {$y + $ury - $inset}] ring]
        }
        cap_cmim {
            lassign $nets top bottom
            set w [dict get $params w]
            lappend terminals [list $top [expr {$x + 0.25 * $w}] $y m6 $ceiling]
            lappend terminals [list $bottom [expr {$x - 0.25 * $w}] [expr {$y + 0.5 * $w - 1.0}] m5]
        }
    }
}

# Below 0.58 um the generator puts no via on the drain and source, and its gate via then sits
# too close to our Metal2 risers, so the gate contact is moved 0.1 um further out.
proc mos {name type w l nf nets} {
    set kind [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set params [list w $w l $l nf $nf guard 1 topc 0 botc 1 conn_gates 1 set_y_to_guard 0.35 viasrc 60 viadrn 60 doports 1]
    if {$w < 0.58} {
        lappend params gate_to_polycont 0.32
    }
    place $name $kind $params $nets
}

proc res {name w l nets} {
    place $name rppd [list w $w l $l guard 1 bar 0 doports 1] [concat $nets vss]
}

# A long rppd as equal straight segments in series, so that the row stays as low as the
# integrating capacitors. The schematic's bends count 1.18 um each toward the total length.
proc segmented {name w l bends pieces nets} {
    lassign $nets a b
    set segment [format %.2f [expr {(($bends + 1) * $l + 1.18 * $bends) / $pieces}]]
    set from $a
    for {set i 0} {$i < $pieces} {incr i} {
        set to [expr {$i == $pieces - 1 ? $b : "${name}_$i"}]
        res ${name}_$i $w $segment [list $from $to]
        set from $to
    }
}

proc cap {name side nets} {
    place $name cap_cmim [list w $side l $side wmax 75 lmax 75 doports 1] $nets
}

# One S-2R pair, as cells/s2r.spice: R1 and its phase-1 switch, then R2 as four R1 units and
# the quarter-width phase-2 switch.
proc s2r {name a vg g} {
    set rw [format %.3f [expr {2.5 * $g}]]
    set fingers [expr {max(1, int(floor(4 * $g + 0.5)))}]
    set fw [format %.3f [expr {20.0 * $g / $fingers}]]
    set sw [format %.3f [expr {5.0 * $g}]]
    res ${name}_r1 $rw 13.66 [list $a ${name}_n1]
    mos ${name}_s1 n $fw 0.13 $fingers [list ${name}_n1 ph1 $vg vss]
    res ${name}_r2a $rw 13.66 [list $a ${name}_m1]
    res ${name}_r2b $rw 13.66 [list ${name}_m1 ${name}_m2]
    res ${name}_r2c $rw 13.66 [list ${name}_m2 ${name}_m3]
    res ${name}_r2d $rw 13.66 [list ${name}_m3 ${name}_n2]
    mos ${name}_s2 n $sw 0.13 1 [list ${name}_n2 ph2 $vg vss]
}

load integrator
set terminals {}

# The channel runs just above the transistors and the two smaller capacitor pairs. The rppd
# segments and the larger capacitors reach through it, so that the risers stay short.
set row_top 0.0
set lift 0

# p side, outermost first: integrating capacitor, branches, compensation, output stage and
# first-stage loads
foreach i {1 2 3 4} {
    cap xcp$i 47.1 {outp vgn}
}
s2r xinp inp vgn 1
s2r xshp vss vgn 0.78
segmented xrbp 0.5 97 5 14 {vbo g7p}
cap xcxp 20 {s1p g7p}
res xrtp 1 10.555 {mp mt}
res xrzp 1 1.8 {s1p zp}
cap xccp 31.02 {zp mp}
cap xcc1p 31.02 {mp drvp}
mos xm7p p 2 0.25 38 {drvp g7p vdd vdd}
mos xm6p n 5 0.18 12 {drvp s1p vss vss}
mos xm3sp_a n 1.25 3 8 {s1p vcmslow vss vss}
mos xm3sp_b n 1.25 3 8 {s1p vcmslow vss vss}
mos xmpds1p n 1 0.13 1 {s1p pd vss vss}

# bias and power-down
mos xpdinvp p 1 0.13 1 {pdb pd vdd vdd}
mos xpdinvn n 0.5 0.13 1 {pdb pd vss vss}
mos xmbias p 8 1 1 {vbp vbp vdd vdd}
mos xmibsw n 4 0.13 1 {vbp pdb ib vss}
mos xmbpd p 2 0.13 1 {vbp pdb vdd vdd}
mos xmref p 8 1 1 {vbn vbp vdd vdd}
mos xmrefn n 2 0.5 1 {vbn vbn vss vss}
mos xmsink n 2 0.5 1 {vbo vbn vss vss}
mos xmbo p 2 0.25 1 {vbo vbo vdd vdd}
mos xmbopd p 1 0.13 1 {vbo pdb vdd vdd}
mos xmpdbn n 1 0.13 1 {vbn pd vss vss}
cap xcvbp 44.7 {vbp vdd}

# The CM loop's sense, error amplifier and fast loads sit together beside the input pair,
# which keeps their high-impedance nets short. The extracted CM margin was 35 degrees when
# they stood at the row's ends. From here to the end of the input pair the transistors and
# capacitors hang from the channel rather than stand on the floor, which keeps the risers of
# vcms, vcmfb and the tail a few microns long.
set lift 21.0
mos xm9r n 1.25 1 3 {vcmd vcmd vss vss}
mos xm8r p 7 0.25 6 {vcmd vocm cmtail cmtail}
mos xmcmtail p 8 1 6 {cmtail vbp vdd vdd}
segmented xrcmp 0.5 116 0 3 {drvp vcms}
cap xccmp 11.5 {drvp vcms}
cap xccmn 11.5 {drvn vcms}
segmented xrcmn 0.5 116 0 3 {drvn vcms}
mos xm8ss p 7 0.25 2 {vcmlong vcms cmtail cmtail}
mos xm8sf p 7 0.25 4 {vcmfb vcms cmtail cmtail}
mos xm9f n 2.5 1 1 {vcmfb vcmfb vss vss}
mos xmpdcm n 1 0.13 1 {vcmfb pd vss vss}
mos xm3fp n 2.5 1 2 {s1p vcmfb vss vss}
mos xm3fn n 2.5 1 2 {s1n vcmfb vss vss}

# Input pair, interdigitated ABBA ABBA between dummies, and the tail split around it
mos xmtail_a p 8 1 20 {tail vbp vdd vdd}
mos xm1_dummy_a p 10 0.5 2 {tail tail tail tail}
foreach {unit side} {a p b n c n d p e p f n g n h p} {
    mos xm1${side}_$unit p 10 0.5 6 [list s1$side vg$side tail tail]
}
mos xm1_dummy_b p 10 0.5 2 {tail tail tail tail}
mos xmtail_b p 8 1 20 {tail vbp vdd vdd}
set lift 0

# the CM loop's slow path
mos xm9l n 1.25 3 1 {vcmlong vcmlong vss vss}
mos xmpdlong n 1 0.13 1 {vcmlong pd vss vss}
segmented xrslow 0.5 97 1 5 {vcmlong vcmslow}
mos xmpdslow n 1 0.13 1 {vcmslow pd vss vss}
mos xcslow n 20 20 1 {vss vcmslow vss vss}
segmented xrtdc 0.5 97 5 14 {mt vss}

# n side, mirrored
mos xmpds1n n 1 0.13 1 {s1n pd vss vss}
mos xm3sn_b n 1.25 3 8 {s1n vcmslow vss vss}
mos xm3sn_a n 1.25 3 8 {s1n vcmslow vss vss}
mos xm6n n 5 0.18 12 {drvn s1n vss vss}
mos xm7n p 2 0.25 38 {drvn g7n vdd vdd}
cap xcc1n 31.02 {mn drvn}
cap xccn 31.02 {zn mn}
res xrzn 1 1.8 {s1n zn}
res xrtn 1 10.555 {mt mn}
cap xcxn 20 {s1n g7n}
segmented xrbn 0.5 97 5 14 {vbo g7n}
s2r xshn vss vgp 0.78
s2r xinn inn vgp 1
foreach i {1 2 3 4} {
    cap xcn$i 47.1 {outn vgp}
}

# Tracks: nets packed into lanes by their horizontal extent, supplies in lanes of their own
foreach terminal $terminals {
    lassign $terminal net x
    if {![info exists extent($net)]} {
        set extent($net) [list $x $x]
    }
    lassign $extent($net) low high
    set extent($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}
set order {}
foreach net [array names extent] {
    lappend order [list $net {*}$extent($net)]
}
set order [lsort -real -index 1 $order]

# The CM loop's high-impedance nets (sense and fast load gate) take the lanes next to the row,
# apart from each other and shielded by the supplies from the rest. Their coupling to the
# neighbouring tracks cost 12 degrees of A's extracted CM margin in phase 2.
set quiet {vcms vcmfb}
set quiet_width 0.2
set lane_y [expr {$row_top + 3.0}]
foreach net $quiet {
    set track_y($net) [expr {$lane_y + 0.5 * $quiet_width}]
    set track_w($net) $quiet_width
    set lane_y [expr {$lane_y + $quiet_width + 3.0}]
}

# The tail lies below the supplies and the tail current sources' gate (vbp) between them, so
# that no tail riser crosses vbp. The tail's coupling into vbp feeds the input pair's CM swing
# back into the tail current. vbp runs close to both supplies and as far as vss does, because
# its capacitance to them weakens that coupling.
lassign $extent(vbp) low high
lassign $extent(vss) supply_low supply_high
set extent(vbp) [list [expr {min($low, $supply_low)}] [expr {max($high, $supply_high)}]]
set track_y(tail) [expr {$lane_y + 0.5 * $track_width}]
set track_w(tail) $track_width
set lane_y [expr {$lane_y + $track_width + $track_space}]
set shielded {tail vss vbp vdd}
foreach net {vss vbp vdd} {
    set width [expr {$net eq "vbp" ? $track_width : $supply_width}]
    set space [expr {$net eq "vdd" ? $track_space : 0.25}]
    set track_y($net) [expr {$lane_y + 0.5 * $width}]
    set track_w($net) $width
    set lane_y [expr {$lane_y + $width + $space}]
}
set lane_ends {}
foreach entry $order {
    lassign $entry net low high
    if {$net in [concat $shielded $quiet]} {
        continue
    }
    set lane -1
    for {set i 0} {$i < [llength $lane_ends]} {incr i} {
        if {[lindex $lane_ends $i] < $low - 2.0} {
            set lane $i
            break
        }
    }
    if {$lane < 0} {
        lappend lane_ends $high
        set lane [expr {[llength $lane_ends] - 1}]
    } else {
        lset lane_ends $lane $high
    }
    set track_y($net) [expr {$lane_y + $lane * ($track_width + $track_space) + 0.5 * $track_width}]
    set track_w($net) $track_width
}

load integrator
box 0 0 0 0
foreach net [array names extent] {
    lassign $extent($net) low high
    set h [expr {0.5 * $track_w($net)}]
    rect m3 [expr {$low - 0.5}] [expr {$track_y($net) - $h}] [expr {$high + 0.5}] [expr {$track_y($net) + $h}]
}

# risers
foreach terminal $terminals {
    lassign $terminal net x y layer
    set ty $track_y($net)
    switch $layer {
        m2 {
            rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
            via via2 $x $ty $cut
        }
        ring {
            via via1 $x $y $cut 0.3 0.3
            rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
            via via2 $x $ty $cut
        }
        m4 {
            rect m2 [expr {$x - 0.15}] [expr {$y - 0.35}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            via via2 $x $y $cut
            via via3 $x $y $cut
            rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
            via via3 $x $ty $cut
        }
        m3 {
            via via3 $x $y $cut
            rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
            via via3 $x $ty $cut
        }
        m5 {
            rect m5 [expr {$x - 1.0}] $y [expr {$x + 1.0}] [expr {$ty + 0.5}]
            via via4 $x $ty $cut
            via via3 $x $ty $cut
        }
        m6 {
            # The top plate leaves over the capacitor's upper edge, because a TopVia1 inside
            # it would land on the bottom plate, and comes back down on Metal4.
            set top [lindex $terminal 4]
            set exit [expr {max($ty, $top + 2.0)}]
            rect m6 [expr {$x - 1.0}] $y [expr {$x + 1.0}] [expr {$exit + 1.0}]
            via via5 $x $exit 1.0
            via via4 $x $exit $cut
            if {$exit > $ty} {
                rect m4 [expr {$x - 0.15}] $ty [expr {$x + 0.15}] $exit
            }
            via via3 $x $ty $cut
        }
    }
}

# port labels on the tracks
foreach port {inp inn outp outn drvp drvn vgp vgn vocm ib pd ph1 ph2 vdd vss} {
    set x [expr {[lindex $extent($port) 0] - 0.3}]
    box values ${x}um $track_y($port)um ${x}um $track_y($port)um
    label $port c metal3
    port make
}

save integrator
gds write [file join $out integrator.gds]

# capacitance-only extraction
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o [file join $out integrator.ext.spice]
quit -noprompt
