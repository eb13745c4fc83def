# tx_outstage layout: both pads' output stages, drawn for Magic in batch mode
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tx_outstage.tcl
# Coordinates are in um on the 5 nm grid. The txn half is the mirror image of the txp half.

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
set resistor_list [open $out/tx_outstage.resistors w]

# drawing primitives
set mirror 0
set axis 0.0

proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }
proc um {v} { return [format %.3fum [snap $v]] }
proc mx {x} {
    if {$::mirror} { return [expr {2.0 * $::axis - $x}] }
    return $x
}
proc R {layer x1 y1 x2 y2} {
    set a [mx $x1]; set b [mx $x2]
    if {$a > $b} { set t $a; set a $b; set b $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [um $a] [um $y1] [um $b] [um $y2]
    paint $layer
}
proc pin {name layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
proc note_resistor {kind x1 y1 x2 y2} {
    set a [mx $x1]; set b [mx $x2]
    if {$a > $b} { set t $a; set a $b; set b $t }
    puts $::resistor_list [format "%s %.3f %.3f %.3f %.3f" $kind $a $y1 $b $y2]
}

# one via with its landing pads, from metal m (1..4) up to m+1
proc via {m x1 y1 x2 y2} {
    set lower [lindex {_ m1 m2 m3 m4} $m]
    set upper [lindex {_ m2 m3 m4 m5} $m]
    set cut [lindex {_ via1 via2 via3 via4} $m]
    # pads at least 0.40 um a side, for the 0.144 um2 minimum area of metal2 to metal4
    set gx [expr {max(0.05, (0.40 - ($x2 - $x1)) / 2.0)}]
    set gy [expr {max(0.05, (0.40 - ($y2 - $y1)) / 2.0)}]
    R $lower [expr {$x1 - $gx}] [expr {$y1 - $gy}] [expr {$x2 + $gx}] [expr {$y2 + $gy}]
    R $upper [expr {$x1 - $gx}] [expr {$y1 - $gy}] [expr {$x2 + $gx}] [expr {$y2 + $gy}]
    R $cut $x1 $y1 $x2 $y2
}
proc stack {from to x1 y1 x2 y2} {
    for {set m $from} {$m < $to} {incr m} { via $m $x1 $y1 $x2 $y2 }
}

# A row of fingers on one diffusion. yb is the diffusion edge that faces the gate bar, and s is +1 when
# the diffusion lies above yb. v is the distance from yb into the diffusion, so the bar sits at negative v.
# groups lists {gate_port fingers track} in finger order; each group gets its own bar, contact and jog
# down to its gate track. Even strips are sources, run on metal1 to the rail at vrail; odd strips are
# drains with a via onto the drain bus, which the caller draws.
proc row {kind x0 yb s w l groups vrail xl} {
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$kind eq "n" ? "ndc" : "pdc"}]
    # under 0.30 um a contact does not fit, so the diffusion widens around each contact (dog bone)
    set dog [expr {$w < 0.30}]
    set gap [expr {$dog ? 0.15 : 0.11}]
    set pitch [expr {$l + 0.16 + 2 * $gap}]
    set fingers 0
    foreach g $groups { incr fingers [lindex $g 1] }
    set x1 [expr {$x0 + 0.30 + $fingers * $pitch}]

    R $diff $x0 $yb $x1 [expr {$yb + $s * $w}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set cx [expr {$x0 + 0.07 + $i * $pitch}]
        if {$dog} {
            set vc [expr {$w / 2.0}]
            R $diff [expr {$cx - 0.07}] [expr {$yb + $s * ($vc - 0.15)}] [expr {$cx + 0.23}] [expr {$yb + $s * ($vc + 0.15)}]
            R $cont $cx [expr {$yb + $s * ($vc - 0.08)}] [expr {$cx + 0.16}] [expr {$yb + $s * ($vc + 0.08)}]
            set m1lo [expr {$vc - 0.18}]; set m1hi [expr {$vc + 0.18}]; set vv $vc
        } else {
            R $cont $cx [expr {$yb + $s * 0.07}] [expr {$cx + 0.16}] [expr {$yb + $s * ($w - 0.07)}]
            set m1lo 0.02; set m1hi [expr {max($w - 0.02, 0.38)}]; set vv 0.20
        }
        if {$i % 2 == 0} {
            R m1 [expr {$cx - 0.05}] [expr {$yb + $s * $m1lo}] [expr {$cx + 0.21}] [expr {$yb + $s * ($vrail + 0.05)}]
        } else {
            R m1 [expr {$cx - 0.05}] [expr {$yb + $s * $m1lo}] [expr {$cx + 0.21}] [expr {$yb + $s * $m1hi}]
            R via1 [expr {$cx - 0.02}] [expr {$yb + $s * ($vv - 0.10)}] [expr {$cx + 0.18}] [expr {$yb + $s * ($vv + 0.10)}]
        }
    }

    set i 0
    foreach g $groups {
        lassign $g port count track
        set gx0 [expr {$x0 + 0.07 + $i * $pitch + 0.16 + $gap}]
        for {set f 0} {$f < $count} {incr f} {
            set gx [expr {$gx0 + $f * $pitch}]
            R poly $gx [expr {$yb - $s * 0.30}] [expr {$gx + $l}] [expr {$yb + $s * ($w + 0.18)}]
        }
        set bx1 $gx0
        set bx2 [expr {$gx0 + ($count - 1) * $pitch + $l}]
        if {$bx2 - $bx1 < 0.30} {
            set grow [expr {(0.30 - ($bx2 - $bx1)) / 2.0}]
            set bx1 [expr {$bx1 - $grow}]; set bx2 [expr {$bx2 + $grow}]
        }
        R poly $bx1 [expr {$yb - $s * 0.60}] $bx2 [expr {$yb - $s * 0.30}]
        R pc [expr {$bx1 + 0.07}] [expr {$yb - $s * 0.53}] [expr {$bx2 - 0.07}] [expr {$yb - $s * 0.37}]
        R m1 [expr {$bx1 + 0.02}] [expr {$yb - $s * 0.58}] [expr {$bx2 - 0.02}] [expr {$yb - $s * 0.32}]

        # jog on metal1 to the gate track, which runs on metal2 to the slice edge
        set jx [expr {($bx1 + $bx2) / 2.0}]
        set vt [expr {-1.05 - 0.52 * $track}]
        R m1 [expr {$jx - 0.13}] [expr {$yb + $s * ($vt - 0.15)}] [expr {$jx + 0.13}] [expr {$yb - $s * 0.32}]
        R via1 [expr {$jx - 0.10}] [expr {$yb + $s * ($vt - 0.10)}] [expr {$jx + 0.10}] [expr {$yb + $s * ($vt + 0.10)}]
        R m2 $xl [expr {$yb + $s * ($vt - 0.14)}] [expr {$jx + 0.20}] [expr {$yb + $s * ($vt + 0.14)}]
        pin $port m2 $xl [expr {$yb + $s * ($vt - 0.14)}] [expr {$xl + 0.28}] [expr {$yb + $s * ($vt + 0.14)}]
        incr i $count
    }
    return $x1
}

# drain bus over a band of rows, on metal2
proc drain_bus {x1 x2 yb s} {
    R m2 $x1 [expr {$yb - $s * 0.07}] $x2 [expr {$yb + $s * 0.35}]
}

# rppd or rhigh with its current running in y; its top end is at y
proc resistor {kind x y w l} {
    set body [expr {$kind eq "rppd" ? "pres" : "xres"}]
    set yb [expr {$y - $l}]
    R $body $x $yb [expr {$x + $w}] $y
    R poly $x $y [expr {$x + $w}] [expr {$y + 0.43}]
    R poly $x [expr {$yb - 0.43}] [expr {$x + $w}] $yb
    R pc [expr {$x + 0.07}] [expr {$y + 0.20}] [expr {$x + $w - 0.07}] [expr {$y + 0.36}]
    R pc [expr {$x + 0.07}] [expr {$yb - 0.36}] [expr {$x + $w - 0.07}] [expr {$yb - 0.20}]
    R m1 [expr {$x + 0.02}] [expr {$y + 0.15}] [expr {$x + $w - 0.02}] [expr {$y + 0.41}]
    R m1 [expr {$x + 0.02}] [expr {$yb - 0.41}] [expr {$x + $w - 0.02}] [expr {$yb - 0.15}]
    note_resistor $kind $x [expr {$yb - 0.43}] [expr {$x + $w}] [expr {$y + 0.43}]
    return $yb
}

# vertical plan of a slice (y of each band)
set yP 10.0          ;# pull-up diffusion bottom, gate bars below it
set yN 1.0           ;# pull-down diffusion top; 9 um between holds 7 + 7 gate tracks
set yRes -4.2        ;# top of both resistors of a segment
set yShN -9.05       ;# shunt NMOS diffusion top
set yShP -20.7       ;# shunt PMOS diffusion bottom
set railA {13.45 14.45}
set railE {-3.35 -2.45}
set railJ {-15.2 -14.45}
set railM {-23.1 -22.2}
set padbus {-8.5 -5.6}

# segments: name, pull-up base {w fingers}, pull-up binary w, pull-down base {w fingers},
# pull-down binary {w l}, series rppd {w l}, shunt rppd {w l}, shunt fingers of 5 um.
# Widths are the schematic's per finger and resistor lengths the schematic's on the 5 nm grid; the s15
# base finger is 2.81 um because 2.8125 is off grid.
set segments {
    {15 {2.81 8} 0.86  {2.25 4} {0.66 0.4}  {7.5 1.425} {}          0}
    {8  {3.0 4}  0.44  {2.4 2}  {0.355 0.4} {4.0 1.425} {4.0 0.725} 50}
    {4  {3.0 2}  0.18  {2.4 1}  {0.16 0.4}  {2.0 1.425} {2.0 0.725} 25}
    {2a {3.0 6}  {}    {3.1 2}  {}          {1.0 2.36}  {4.0 0.50}  18}
    {2b {3.0 6}  {}    {3.1 2}  {}          {1.0 2.36}  {4.0 0.50}  18}
    {1  {3.0 3}  {}    {3.1 1}  {}          {0.5 2.375} {2.0 0.50}  9}
}

proc slice {pad xs segment} {
    global yP yN yRes yShN yShP railA railE railJ railM padbus
    lassign $segment name pbase pbin nbase nbin rs rh shunt
    set p $pad$name
    set xl [expr {$xs + 0.1}]
    set x0 [expr {$xs + 2.0}]
    set trimmed [expr {$pbin ne ""}]

    # pull-up rows: sources up to the vddtx rail
    set vA [expr {[lindex $railA 0] - $yP}]
    set gate [expr {$trimmed ? "${p}_ub" : "${p}_u"}]
    set end [row p $x0 $yP 1 [lindex $pbase 0] 0.13 [list [list $gate [lindex $pbase 1] 0]] $vA $xl]
    if {$trimmed} {
        set groups {}
        for {set b 0} {$b < 6} {incr b} { lappend groups [list ${p}_u$b [expr {1 << $b}] [expr {$b + 1}]] }
        set end [row p [expr {$end + 1.0}] $yP 1 $pbin 0.13 $groups $vA $xl]
    }
    set right $end

    # pull-down rows: sources down to the vss rail
    set vE [expr {$yN - [lindex $railE 1]}]
    set gate [expr {$trimmed ? "${p}_db" : "${p}_d"}]
    set end [row n $x0 $yN -1 [lindex $nbase 0] 0.13 [list [list $gate [lindex $nbase 1] 0]] $vE $xl]
    if {$trimmed} {
        set groups {}
        for {set b 0} {$b < 6} {incr b} { lappend groups [list ${p}_d$b [expr {1 << $b}] [expr {$b + 1}]] }
        set end [row n [expr {$end + 1.0}] $yN -1 [lindex $nbin 0] [lindex $nbin 1] $groups $vE $xl]
    }
    set right [expr {max($right, $end)}]

    # series resistor to the pad bus, shunt resistor to the shunt gates
    set rx [expr {$xs + 0.5}]
    lassign $rs w l
    set yb [resistor rppd $rx $yRes $w $l]
    stack 1 4 [expr {$rx + 0.1}] [expr {$yb - 0.38}] [expr {$rx + $w - 0.1}] [expr {$yb - 0.18}]
    set rend [expr {$rx + $w}]

    # the pad current leaves each slice on TopMetal2, 0.011 ohm/sq against metal4's 0.088
    set tx [expr {$xs + 2.0}]
    lassign $padbus pb1 pb2
    R m4 $rx $pb1 [expr {max($tx + 2.9, $rx + $w)}] $pb2
    R m5 $tx $pb1 [expr {$tx + 2.9}] $pb2
    R via4 [expr {$tx + 0.4}] [expr {$pb1 + 0.4}] [expr {$tx + 2.5}] [expr {$pb2 - 0.4}]
    R m6 $tx $pb1 [expr {$tx + 2.9}] $pb2
    R via5 [expr {$tx + 0.6}] [expr {$pb1 + 0.6}] [expr {$tx + 2.3}] [expr {$pb2 - 0.6}]
    R via6 [expr {$tx + 0.5}] [expr {$pb1 + 0.5}] [expr {$tx + 2.4}] [expr {$pb1 + 2.4}]
    if {$rh ne ""} {
        set hx [expr {$rend + 1.0}]
        lassign $rh w l
        set yh [resistor rppd $hx $yRes $w $l]
        stack 1 3 [expr {$hx + 0.1}] [expr {$yh - 0.38}] [expr {$hx + $w - 0.1}] [expr {$yh - 0.18}]
        set rend [expr {$hx + $w}]
    }
    set right [expr {max($right, $rend)}]

    # inner node: drain buses, the resistors' top bar and two metal3 straps
    drain_bus [expr {$xs + 0.5}] $right $yP 1
    drain_bus [expr {$xs + 0.5}] $right $yN -1
    R m2 [expr {$xs + 0.5}] [expr {$yRes + 0.48}] $rend [expr {$yRes + 0.08}]
    R via1 [expr {$rx + 0.1}] [expr {$yRes + 0.18}] [expr {$rx + [lindex $rs 0] - 0.1}] [expr {$yRes + 0.38}]
    if {$rh ne ""} { R via1 [expr {$hx + 0.1}] [expr {$yRes + 0.18}] [expr {$rend - 0.1}] [expr {$yRes + 0.38}] }
    foreach sx [list [expr {$xs + 0.5}] [expr {$rend - 0.8}]] {
        R m3 $sx [expr {$yRes + 0.08}] [expr {$sx + 0.8}] [expr {$yP + 0.35}]
        R via2 [expr {$sx + 0.1}] [expr {$yP - 0.01}] [expr {$sx + 0.7}] [expr {$yP + 0.29}]
        R via2 [expr {$sx + 0.1}] [expr {$yN - 0.29}] [expr {$sx + 0.7}] [expr {$yN + 0.01}]
        R via2 [expr {$sx + 0.1}] [expr {$yRes + 0.14}] [expr {$sx + 0.7}] [expr {$yRes + 0.42}]
    }

    # shunt gate rows into vmid: NMOS sources down to vmid, PMOS sources up to it
    if {$shunt > 0} {
        set vJn [expr {$yShN - [lindex $railJ 1]}]
        set endn [row n $x0 $yShN -1 5.0 0.13 [list [list ${p}_sn $shunt 0]] $vJn $xl]
        set vJp [expr {[lindex $railJ 0] - $yShP}]
        set endp [row p $x0 $yShP 1 5.0 0.13 [list [list ${p}_sp $shunt 0]] $vJp $xl]
        drain_bus $x0 $endn $yShN -1
        drain_bus $x0 $endp $yShP 1
        set sx [expr {$hx + 0.2}]
        R m3 $sx [expr {$yShP - 0.07}] [expr {$sx + 0.8}] [expr {$yh - 0.13}]
        R via2 [expr {$sx + 0.1}] [expr {$yShN - 0.29}] [expr {$sx + 0.7}] [expr {$yShN + 0.01}]
        R via2 [expr {$sx + 0.1}] [expr {$yShP - 0.01}] [expr {$sx + 0.7}] [expr {$yShP + 0.29}]
        set right [expr {max($right, $endn, $endp)}]
    }
    return [expr {$right + 1.0}]
}

# rails that run through the whole half
proc rails {x1 x2} {
    global yP yShP railA railE railJ railM
    R nwell $x1 [expr {$yP - 0.40}] $x2 14.40
    R nsd [expr {$x1 + 0.3}] 13.55 $x2 14.15
    R nsc [expr {$x1 + 0.37}] 13.62 $x2 14.08
    R m1 [expr {$x1 + 0.3}] [lindex $railA 0] $x2 [lindex $railA 1]
    R psd [expr {$x1 + 0.3}] -3.20 $x2 -2.60
    R psc [expr {$x1 + 0.37}] -3.13 $x2 -2.67
    R m1 [expr {$x1 + 0.3}] [lindex $railE 0] $x2 [lindex $railE 1]
    R m1 [expr {$x1 + 0.3}] [lindex $railJ 0] $x2 [lindex $railJ 1]
    R nwell $x1 -23.20 $x2 [expr {$yShP + 5.0 + 0.31}]
    R nsd [expr {$x1 + 0.3}] -22.95 $x2 -22.35
    R nsc [expr {$x1 + 0.37}] -22.88 $x2 -22.42
    R m1 [expr {$x1 + 0.3}] [lindex $railM 0] $x2 [lindex $railM 1]

    # metal2 over each rail doubles what it carries to the straps at the ends of the half
    foreach rail [list $railA $railE $railJ $railM] {
        lassign $rail y1 y2
        R m2 [expr {$x1 + 0.3}] $y1 $x2 $y2
        R via1 [expr {$x1 + 0.4}] [expr {$y1 + 0.2}] $x2 [expr {$y2 - 0.2}]
    }
}

# vddtx strap between the top and bottom rails
proc vddtx_strap {x} {
    global railA railM
    R m3 $x [lindex $railA 0] [expr {$x + 0.8}] [lindex $railA 1]
    R m3 $x [lindex $railM 0] [expr {$x + 0.8}] [lindex $railA 1]
    stack 1 3 [expr {$x + 0.1}] [expr {[lindex $railA 0] + 0.1}] [expr {$x + 0.7}] [expr {[lindex $railA 1] - 0.1}]
    stack 1 3 [expr {$x + 0.1}] [expr {[lindex $railM 0] + 0.1}] [expr {$x + 0.7}] [expr {[lindex $railM 1] - 0.1}]
}

# one half: pad landing, six slices, and its half of the vmid network
proc half {pad side} {
    global segments padbus railA railE railJ yRes axis

    # pad landing on TopMetal2, where the pad bus of the slices ends
    lassign $padbus pb1 pb2
    R m7 1.0 -11.6 11.0 -1.6

    set x 14.0
    foreach segment $segments { set x [slice $pad $x $segment] }
    R m7 11.0 $pb1 [expr {$x - 1.0}] $pb2
    set c0 [expr {$x + 1.0}]
    set mx1 [expr {$c0 + 6.6}]
    if {!$::mirror} { set axis [expr {$mx1 + 28.8 + 27.9}] }
    rails 11.7 $axis
    vddtx_strap 12.0

    # divider leg: vddtx to vmid on the txp side, vmid to vss on the txn side
    set yb [resistor rhigh $c0 5.655 0.5 6.655]
    if {$side eq "top"} {
        R m1 $c0 [expr {5.655 + 0.15}] [expr {$c0 + 0.5}] [lindex $railA 0]
        set vmid_y [expr {$yb - 0.28}]
    } else {
        R m1 $c0 [lindex $railE 1] [expr {$c0 + 0.5}] [expr {$yb - 0.15}]
        set vmid_y [expr {5.655 + 0.28}]
    }
    stack 1 3 [expr {$c0 + 0.1}] [expr {$vmid_y - 0.10}] [expr {$c0 + 0.4}] [expr {$vmid_y + 0.10}]
    R m3 [expr {$c0 + 0.05}] [lindex $railJ 0] [expr {$c0 + 0.45}] [expr {$vmid_y + 0.15}]
    stack 1 3 [expr {$c0 + 0.1}] [expr {[lindex $railJ 0] + 0.1}] [expr {$c0 + 0.4}] [expr {[lindex $railJ 1] - 0.1}]
    vddtx_strap [expr {$c0 + 1.5}]

    # MIM decoupling of vmid to vss, two 27 um squares a side (the kit's generator stops at 30 um, the
    # TopMetal1 width without slots); each bottom plate reaches out to a vss via stack clear of its cap
    R m5 [expr {$c0 + 3.0}] -3.6 [expr {$mx1 - 0.6}] -2.2
    foreach cx [list $mx1 [expr {$mx1 + 28.8}]] {
        R m5 [expr {$cx - 0.6}] -19.1 [expr {$cx + 27.6}] 9.1
        R mimcap $cx -18.5 [expr {$cx + 27.0}] 8.5
        R mimcc [expr {$cx + 0.2}] -18.3 [expr {$cx + 26.8}] 8.3
    }
    R m5 [expr {$mx1 + 27.0}] -19.1 [expr {$mx1 + 28.8}] -17.1
    stack 1 5 [expr {$c0 + 3.2}] [expr {[lindex $railE 0] + 0.1}] [expr {$c0 + 5.4}] [expr {[lindex $railE 1] - 0.1}]

    # top plate to vmid through a metal5 island and TopVia1
    stack 1 5 [expr {$c0 + 3.2}] [expr {[lindex $railJ 0] + 0.1}] [expr {$c0 + 5.4}] [expr {[lindex $railJ 1] - 0.1}]
    R m5 [expr {$c0 + 3.0}] -16.0 [expr {$c0 + 5.6}] -13.65
    R via5 [expr {$c0 + 3.4}] -15.6 [expr {$c0 + 5.2}] -14.05
    R m6 [expr {$c0 + 3.0}] -16.0 [expr {$mx1 + 28.8 + 1.0}] -13.65
}

load tx_outstage -force
half p top
set mirror 1
half n bottom

# pads and supplies last, so the ports come in the schematic's order
set mirror 0
pin txp m7 1.0 -11.6 11.0 -1.6
set mirror 1
pin txn m7 1.0 -11.6 11.0 -1.6
set mirror 0
pin vddtx m1 12.0 [lindex $railA 0] 13.0 [lindex $railA 1]
pin vss m1 12.0 [lindex $railE 0] 13.0 [lindex $railE 1]
close $resistor_list

select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "DRC errors: $errors"
foreach {why boxes} [drc listall why] { puts "DRC: $why ([llength $boxes]) [lrange $boxes 0 3]" }
cd $out
save tx_outstage
gds write tx_outstage.gds
quit -noprompt
