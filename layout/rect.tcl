# rect layout: three stacked rectifier stages from the kit's device generators.

if {[catch {

# Helpers

proc grid {v} { return [expr {round($v * 200)}] }

proc setbox {x0 y0 x1 y1} {
    set xa [grid [expr {min($x0, $x1)}]]
    set xb [grid [expr {max($x0, $x1)}]]
    set ya [grid [expr {min($y0, $y1)}]]
    set yb [grid [expr {max($y0, $y1)}]]
    box values $xa $ya $xb $yb
}

proc rect {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    paint $layer
}

proc centred {x y w h} {
    setbox [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc via1 {x y} { centred $x $y 0.26 0.26; sky130::via1_draw }
proc via2 {x y} { centred $x $y 0.28 0.28; sky130::via2_draw }
proc via3 {x y} { centred $x $y 0.32 0.8; sky130::via3_draw }
proc mcon {x y} { centred $x $y 0.17 0.17; paint mcon }

proc put_label {name x y layer} {
    centred $x $y 0 0
    label $name c $layer
}

# Device cells, generated once and instanced by centre

proc make_device {key device parameters} {
    global cell_of
    box values 0 0 0 0
    set p [sky130::${device}_defaults]
    foreach {name value} $parameters { dict set p $name $value }
    magic::gencell sky130::$device probe_$key {*}$p
    set cell_of($key) [instance list celldef probe_$key]
    select cell probe_$key
    delete
}

# Every device cell is symmetric about its origin (its well or plate), so the selection box
# centre is the origin. getcell and sideways do not keep it, so it is moved there afterwards.
proc place {key name x y {flip 0}} {
    global cell_of placed
    # Dropped in a free spot first: getcell refuses to land on an identical instance.
    incr placed
    set far [expr {-400000 - 10000 * $placed}]
    box values $far $far $far $far
    getcell $cell_of($key)
    identify $name
    if {$flip} { sideways }
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set dx [expr {[grid $x] - ($x0 + $x1) / 2}]
    set dy [expr {[grid $y] - ($y0 + $y1) / 2}]
    if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
    if {$dy >= 0} { move n $dy } else { move s [expr {-$dy}] }
}

# A rect.mag left from an earlier run would be read back and drawn over.
file delete -force rect.mag
load rect
snap internal
set placed 0

# Sizes as in spice/rect.sp. Gate contact on one end only, so that the source and drain
# strips leave the guard ring straight through its other side. At L 0.15 the generator puts the
# second finger's gate contact of MN on the other end, so its strips jog round that contact.
make_device mn  sky130_fd_pr__nfet_01v8_lvt {w 5 l 0.15 nf 2 topc 0 botc 1}
make_device msn sky130_fd_pr__nfet_01v8_lvt {w 5.04 l 0.15 topc 0 botc 1}
make_device mp  sky130_fd_pr__pfet_01v8_lvt {w 16 l 0.35 topc 1 botc 0}
make_device msp sky130_fd_pr__pfet_01v8_lvt {w 1.68 l 0.35 topc 1 botc 0}
make_device cap sky130_fd_pr__cap_mim_m3_1 {w 15.8 l 15.8}

# Net names of each side
set main_of(-1) A;  set nsub_of(-1) NA; set psub_of(-1) PA
set main_of(1)  B;  set nsub_of(1)  NB; set psub_of(1)  PB

# Gate tracks of each sub-circuit node, one track apart so the crossing wires do not meet
set ngate_y(-1) 1.8;  set ngate_y(1) 1.0
set pgate_y(-1) 34.8; set pgate_y(1) 34.0

# One stage, 69.6 um tall, RFP units left and RFN units right, mirrored about x = 0 except the
# gate tracks of the crossing. Stubs on metal 1, tracks on metal 2, spines and rails on metal 3.

proc stage {k y0} {
    global ngate_y pgate_y main_of nsub_of psub_of

    foreach s {-1 1} {
        set o [expr {-$s}]
        set side [expr {$s < 0 ? "a" : "b"}]

        # NMOS: main (two fingers, shared drain) at 4.685, sub-circuit at 1.475 from the axis.
        # MN is mirrored on the left so that its top gate contact is on the outer side.
        set xmn [expr {$s * 4.685}]
        set xmsn [expr {$s * 1.475}]
        place mn mn${k}$side $xmn [expr {$y0 + 6.24}] [expr {$s < 0}]
        place msn msn${k}$side $xmsn [expr {$y0 + 6.375}]

        # MN drain (middle strip) past the top gate contact, then up to the main track
        rect m1 [expr {$xmn - $s * 0.2}] [expr {$y0 + 8.5}] [expr {$xmn - $s * 0.06}] [expr {$y0 + 9.7}]
        rect m1 [expr {$xmn - 0.115}] [expr {$y0 + 9.55}] [expr {$xmn + 0.115}] [expr {$y0 + 12.98}]
        via1 $xmn [expr {$y0 + 12.8}]

        # MN sources, the outer one moved out past the top gate contact, up to the low rail
        foreach {xa xb} {-0.595 -0.365 0.53 0.76} {
            rect m1 [expr {$xmn + $s * $xa}] [expr {$y0 + 8.5}] [expr {$xmn + $s * $xb}] [expr {$y0 + 13.78}]
            via1 [expr {$xmn + $s * ($xa + $xb) / 2.0}] [expr {$y0 + 13.6}]
        }

        # MN top gate contact to the guard ring on li: body = gate for the second finger. Its
        # metal 1 pad is grown to the minimum area.
        rect m1 [expr {$xmn + $s * 0.095}] [expr {$y0 + 8.9}] [expr {$xmn + $s * 0.385}] [expr {$y0 + 9.35}]
        rect li [expr {$xmn + $s * 0.155}] [expr {$y0 + 9.04}] [expr {$xmn + $s * 0.325}] [expr {$y0 + 9.44}]

        # MSN drain (inner strip) and source, up to the tracks
        set xd [expr {$s * 1.255}]
        rect m1 [expr {$xd - 0.115}] [expr {$y0 + 9.0}] [expr {$xd + 0.115}] [expr {$y0 + 11.98}]
        via1 $xd [expr {$y0 + 11.8}]
        set xs [expr {$s * 1.695}]
        rect m1 [expr {$xs - 0.115}] [expr {$y0 + 9.0}] [expr {$xs + 0.115}] [expr {$y0 + 13.78}]
        via1 $xs [expr {$y0 + 13.6}]

        # NMOS gates down to the other side's node; the mcon on the ring makes body = gate
        set gy [expr {$y0 + $ngate_y($o)}]
        foreach {xg top ring} [list [expr {$xmn - $s * 0.24}] 3.58 2.955 $xmsn 3.85 3.225] {
            rect m1 [expr {$xg - 0.145}] [expr {$gy - 0.18}] [expr {$xg + 0.145}] [expr {$y0 + $top}]
            mcon $xg [expr {$y0 + $ring}]
            via1 $xg $gy
        }
        rect m2 [expr {$xmn - $s * 0.06}] [expr {$gy - 0.16}] [expr {$o * 6.75}] [expr {$gy + 0.16}]
        via2 [expr {$o * 6.5}] $gy

        # Own sub-circuit node: drain track, spine at 6.5
        set sy [expr {$y0 + 11.8}]
        rect m2 [expr {$s * 1.075}] [expr {$sy - 0.16}] [expr {$s * 6.75}] [expr {$sy + 0.16}]
        via2 [expr {$s * 6.5}] $sy
        rect m3 [expr {$s * 6.25}] [expr {$y0 + $ngate_y($s) - 0.3}] [expr {$s * 6.75}] [expr {$sy + 0.3}]

        # Main node: MN and MP drains on one track, spine at 7.3 up to both Cmp units
        set ay [expr {$y0 + 12.8}]
        rect m2 [expr {$s * 3.515}] [expr {$ay - 0.16}] [expr {$s * 7.55}] [expr {$ay + 0.16}]
        via2 [expr {$s * 7.3}] $ay
        rect m3 [expr {$s * 7.05}] [expr {$ay - 0.3}] [expr {$s * 7.55}] [expr {$y0 + 55.5}]

        # PMOS: main at 3.375, sub-circuit at 1.125; their rings (VH) are 0.3 apart, joined on li
        set xmp [expr {$s * 3.375}]
        set xmsp [expr {$s * 1.125}]
        place mp mp${k}$side $xmp [expr {$y0 + 24.42}]
        place msp msp${k}$side $xmsp [expr {$y0 + 31.58}]

        # PMOS drains down; sources tied to the n-well ring (VH) by an mcon
        set xd [expr {$s * 3.695}]
        rect m1 [expr {$xd - 0.115}] [expr {$y0 + 12.62}] [expr {$xd + 0.115}] [expr {$y0 + 16.3}]
        via1 $xd $ay
        set xs [expr {$s * 3.055}]
        rect m1 [expr {$xs - 0.115}] [expr {$y0 + 14.52}] [expr {$xs + 0.115}] [expr {$y0 + 16.3}]
        mcon $xs [expr {$y0 + 15.765}]
        via1 $xs [expr {$y0 + 14.7}]
        set xd [expr {$s * 0.805}]
        rect m1 [expr {$xd - 0.115}] [expr {$y0 + 29.32}] [expr {$xd + 0.115}] [expr {$y0 + 30.62}]
        via1 $xd [expr {$y0 + 29.5}]
        set xs [expr {$s * 1.445}]
        rect m1 [expr {$xs - 0.115}] [expr {$y0 + 29.94}] [expr {$xs + 0.115}] [expr {$y0 + 30.62}]
        mcon $xs [expr {$y0 + 30.085}]

        # PMOS gates up to the other side's node
        set gy [expr {$y0 + $pgate_y($o)}]
        foreach xg [list $xmp $xmsp] {
            rect m1 [expr {$xg - 0.155}] [expr {$y0 + 32.445}] [expr {$xg + 0.155}] [expr {$gy + 0.18}]
            via1 $xg $gy
        }
        rect m2 [expr {$xmp + $s * 0.18}] [expr {$gy - 0.16}] [expr {$o * 6.75}] [expr {$gy + 0.16}]
        via2 [expr {$o * 6.5}] $gy

        # Own PMOS sub-circuit node: drain track, spine at 6.5
        set sy [expr {$y0 + 29.5}]
        rect m2 [expr {$s * 0.625}] [expr {$sy - 0.16}] [expr {$s * 6.75}] [expr {$sy + 0.16}]
        via2 [expr {$s * 6.5}] $sy
        rect m3 [expr {$s * 6.25}] [expr {$sy - 0.3}] [expr {$s * 6.75}] [expr {$y0 + $pgate_y($s) + 0.3}]

        # MIM units, bottom plate contact outwards: Csp(N), Csp(P), Cmp, Cmp from the bottom
        foreach u {0 1 2 3} xv {6.5 6.5 7.3 7.3} yv {7.0 31.5 37.0 55.0} {
            place cap cap${k}${side}$u [expr {$s * 17.55}] [expr {$y0 + 17.4 * $u + 8.5}] [expr {$s < 0}]
            rect m4 [expr {$s * 9.6}] [expr {$y0 + $yv - 0.5}] [expr {$s * ($xv - 0.25)}] [expr {$y0 + $yv + 0.5}]
            via3 [expr {$s * $xv}] [expr {$y0 + $yv}]
        }

        # Deep n-well tap pad
        mcon [expr {$s * 7.1}] [expr {$y0 + 6.9}]
        rect m1 [expr {$s * 7.1 - 0.145}] [expr {$y0 + 6.5}] [expr {$s * 7.1 + 0.145}] [expr {$y0 + 7.3}]

        put_label $main_of($s)$k [expr {$s * 7.3}] [expr {$y0 + 20.0}] metal3
        put_label $nsub_of($s)$k [expr {$s * 6.5}] [expr {$y0 + 6.0}] metal3
        put_label $psub_of($s)$k [expr {$s * 6.5}] [expr {$y0 + 32.0}] metal3
    }
    put_label DNW$k -7.1 [expr {$y0 + 7.15}] metal1

    # Low rail (NMOS sources) and high rail (PMOS sources) tracks
    rect m2 -5.55 [expr {$y0 + 13.44}] 5.55 [expr {$y0 + 13.76}]
    via2 0 [expr {$y0 + 13.6}]
    rect m2 -3.235 [expr {$y0 + 14.54}] 3.235 [expr {$y0 + 14.86}]
    via2 0 [expr {$y0 + 14.7}]

    # Deep n-well with its ring and tap; n-well everywhere in it but the four p-wells
    setbox -7.07 [expr {$y0 + 1.6}] 7.07 [expr {$y0 + 10.85}]
    sky130::deep_nwell_draw
    setbox -7.07 [expr {$y0 + 1.6}] 7.07 [expr {$y0 + 10.85}]
    paint nwell
    foreach x {-4.685 4.685} { setbox [expr {$x - 1.315}] [expr {$y0 + 2.69}] [expr {$x + 1.315}] [expr {$y0 + 9.79}]; erase nwell }
    foreach x {-1.475 1.475} { setbox [expr {$x - 1.055}] [expr {$y0 + 2.96}] [expr {$x + 1.055}] [expr {$y0 + 9.79}]; erase nwell }

    # PMOS n-well
    rect nwell -4.53 [expr {$y0 + 15.5}] 4.53 [expr {$y0 + 33.34}]
    foreach x {-2.25 0 2.25} { rect li [expr {$x - 0.2}] [expr {$y0 + 31.4}] [expr {$x + 0.2}] [expr {$y0 + 31.7}] }
}

set pitch 69.6
foreach k {1 2 3} { stage $k [expr {($k - 1) * $pitch}] }

# Rails at x = 0: VSS from the substrate tap up to stage 1, R1 and R2 between stages, VOUT out
setbox -0.6 -1.085 0.6 -0.915
sky130::subconn_draw
mcon 0 -1.0
rect m1 -0.2 -1.2 0.2 -0.8
via1 0 -1.0
via2 0 -1.0
rect m3 -0.25 -1.3 0.25 13.9
put_label VSS 0 0.5 metal3
foreach k {1 2} {
    set y0 [expr {($k - 1) * $pitch}]
    rect m3 -0.25 [expr {$y0 + 14.4}] 0.25 [expr {$y0 + $pitch + 13.9}]
    put_label R$k 0 [expr {$y0 + 45.0}] metal3
}
rect m3 -0.25 [expr {2 * $pitch + 14.4}] 0.25 [expr {3 * $pitch - 0.8}]
put_label VOUT 0 [expr {3 * $pitch - 1.0}] metal3

# RF feeds on metal 4 over the bottom plate contacts
rect m4 -26.92 0.4 -25.88 [expr {3 * $pitch - 0.8}]
rect m4 25.88 0.4 26.92 [expr {3 * $pitch - 0.8}]
put_label RFP -26.4 [expr {1.5 * $pitch}] metal4
put_label RFN 26.4 [expr {1.5 * $pitch}] metal4

select clear
writeall force
gds write rect.gds

} err]} {
    puts stderr "rect.tcl: $err"
    exit 1
}
quit -noprompt
