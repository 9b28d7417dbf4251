# limiter layout: the kit's device generators, with wiring and wells drawn here (um)
if {[catch {

proc device {generator name x y args} {
    box 0 0 0 0
    set parameters [sky130::${generator}_defaults]
    foreach {key value} $args {dict set parameters $key $value}
    magic::gencell sky130::$generator $name {*}$parameters
    select cell $name
    set def [instance list celldef]
    delete
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc at {x1 y1 x2 y2} {box ${x1}um ${y1}um ${x2}um ${y2}um}
proc rect {layer x1 y1 x2 y2} {at $x1 $y1 $x2 $y2; paint $layer}
proc mcon {x1 y1 x2 y2} {at $x1 $y1 $x2 $y2; sky130::mcon_draw}
proc via1 {x1 y1 x2 y2} {at $x1 $y1 $x2 $y2; sky130::via1_draw}
proc via2 {x1 y1 x2 y2} {at $x1 $y1 $x2 $y2; sky130::via2_draw}
proc via3 {x1 y1 x2 y2} {at $x1 $y1 $x2 $y2; sky130::via3_draw}

# Start from an empty cell, not from the previous run's limiter.mag
file delete -force limiter.mag
load limiter

# Placement
# Offsets further down are the generators' own geometry, from each device's origin.
set xr 4.0;  set yr 53.0
set xc 26.0; set yc 7.5
set xp 21.0; set y2 13.0
set yp 17.5; set pitch 2.4
set xm 26.0; set ym 70.5
set slot_xm1 4

device sky130_fd_pr__res_xhigh_po_0p35 XRG $xr $yr w 0.35 l 100 nx 8
device sky130_fd_pr__nfet_01v8 XMC $xc $yc w 5 l 0.5 nf 10 botc 0
device sky130_fd_pr__nfet_01v8 XM2 $xp $y2 w 0.64 l 20
for {set i 0} {$i < 8} {incr i} {
    if {$i == $slot_xm1} {set name XM1} else {set name XM3_$i}
    device sky130_fd_pr__pfet_01v8_hvt $name $xp [expr {$yp + $i*$pitch}] w 1 l 20 guard 0
}
device sky130_fd_pr__cap_mim_m3_1 XCF $xm $ym w 30 l 30 ny 2

# Mirror well and its VOUT tap ring
at [expr {$xp-11.2}] [expr {$yp-1.75}] [expr {$xp+11.6}] [expr {$yp+7*$pitch+1.75}]
sky130::nwell_draw

# Resistor string, serpentine from G (strip 0, bottom) to VSS (strip 7, bottom)
set top [expr {$yr+51.0}]
set bottom [expr {$yr-51.5}]
for {set k 0} {$k < 8} {incr k} {set strip($k) [expr {$xr-2.905+0.83*$k}]}
foreach {a b} {0 1 2 3 4 5 6 7} {
    rect metal1 [expr {$strip($a)-0.125}] $top [expr {$strip($b)+0.125}] [expr {$top+0.5}]
}
foreach {a b} {1 2 3 4 5 6} {
    rect metal1 [expr {$strip($a)-0.125}] $bottom [expr {$strip($b)+0.125}] [expr {$bottom+0.5}]
}
mcon [expr {$xr+3.56}] [expr {$yr-51.8}] [expr {$xr+3.73}] [expr {$yr-47.5}]
rect metal1 [expr {$strip(7)-0.125}] $bottom [expr {$xr+3.76}] [expr {$bottom+0.5}]
via1 [expr {$strip(0)-0.13}] [expr {$yr-50.9}] [expr {$strip(0)+0.13}] [expr {$yr-50.64}]

# Clamp: gates joined on top, sources to the ring below, drains up to metal2
for {set k 0} {$k <= 10} {incr k} {set finger($k) [expr {$xc-3.95+0.79*$k}]}
rect metal1 [expr {$xc-3.785}] [expr {$yc+2.505}] [expr {$xc+5.61}] [expr {$yc+2.735}]
via1 [expr {$xc+5.3}] [expr {$yc+2.49}] [expr {$xc+5.56}] [expr {$yc+2.75}]
mcon [expr {$xc-4.1}] [expr {$yc-3.215}] [expr {$xc+4.1}] [expr {$yc-3.045}]
rect metal1 [expr {$xc-4.16}] [expr {$yc-3.5}] [expr {$xc+4.16}] [expr {$yc-3.015}]
for {set k 0} {$k <= 10} {incr k 2} {
    rect metal1 [expr {$finger($k)-0.115}] [expr {$yc-3.015}] [expr {$finger($k)+0.115}] [expr {$yc-2.655}]
}
for {set k 1} {$k <= 9} {incr k 2} {
    foreach y {-1.5 -0.285 0.93} {
        via1 [expr {$finger($k)-0.13}] [expr {$yc+$y}] [expr {$finger($k)+0.13}] [expr {$yc+$y+0.26}]
    }
}
rect metal2 [expr {$finger(1)-0.2}] [expr {$yc-1.7}] [expr {$finger(9)+0.2}] [expr {$yc+1.3}]

# Lower drop XM2: gate and drain on P, source to its ring
rect metal1 [expr {$xp+9.6}] $y2 [expr {$xp+10.26}] [expr {$y2+0.71}]
mcon [expr {$xp-10.8}] [expr {$y2-0.5}] [expr {$xp-10.63}] [expr {$y2+0.5}]
rect metal1 [expr {$xp-10.8}] [expr {$y2-0.32}] [expr {$xp-10.03}] [expr {$y2+0.32}]

# Mirror: sources to the VOUT tap, gates on the P spine, XM3 drains to the G bus
mcon [expr {$xp-11.285}] [expr {$yp-1.2}] [expr {$xp-11.115}] [expr {$yp+7*$pitch+1.2}]
for {set i 0} {$i < 8} {incr i} {
    set y [expr {$yp + $i*$pitch}]
    rect metal1 [expr {$xp-11.3}] [expr {$y-0.5}] [expr {$xp-10.03}] [expr {$y+0.5}]
    if {$i == $slot_xm1} {
        rect metal1 [expr {$xp+9.6}] $y [expr {$xp+10.26}] [expr {$y+0.935}]
    } else {
        rect metal1 [expr {$xp+10.03}] [expr {$y-0.2}] [expr {$xp+10.91}] [expr {$y+0.2}]
        via1 [expr {$xp+10.6}] [expr {$y-0.13}] [expr {$xp+10.86}] [expr {$y+0.13}]
    }
    if {$i < 7} {
        set y [expr {$y + $pitch/2}]
        via1 [expr {$xp-11.33}] [expr {$y-0.13}] [expr {$xp-11.07}] [expr {$y+0.13}]
    }
}
rect metal1 [expr {$xp-0.2}] [expr {$y2+0.48}] [expr {$xp+0.2}] [expr {$yp+7*$pitch+0.935}]

# CF: top plate down to a metal3 island, bottom plate through a metal3 tab
rect metal4 [expr {$xm-0.99}] [expr {$ym-33.75}] [expr {$xm-0.47}] [expr {$ym-30.6}]
rect metal3 [expr {$xm-1.2}] [expr {$ym-34.3}] [expr {$xm-0.2}] [expr {$ym-32.7}]
via3 [expr {$xm-0.89}] [expr {$ym-33.6}] [expr {$xm-0.57}] [expr {$ym-33.28}]
via2 [expr {$xm-0.89}] [expr {$ym-34.2}] [expr {$xm-0.61}] [expr {$ym-33.92}]
rect metal3 9.5 [expr {$ym-33.3}] [expr {$xm-13.0}] [expr {$ym-30.9}]
via2 9.66 [expr {$ym-33.0}] 9.94 [expr {$ym-32.2}]

# G: resistor top end, clamp gates, XM3 drains and CF's top plate
set xg [expr {$xp+10.55}]
rect metal2 [expr {$strip(0)-0.13}] [expr {$yr-50.95}] [expr {$xg+0.36}] [expr {$yr-50.59}]
rect metal2 $xg [expr {$yr-50.95}] [expr {$xg+0.36}] [expr {$ym-33.87}]
rect metal2 [expr {$xc+5.25}] [expr {$yc+2.44}] [expr {$xg+0.36}] [expr {$yc+2.8}]
rect metal2 [expr {$xm-0.94}] [expr {$ym-34.25}] [expr {$xg+0.36}] [expr {$ym-33.87}]

# VOUT: trunk from the clamp drains past the mirror's tap to CF's bottom plate
rect metal2 9.55 [expr {$yc-1.7}] 10.05 [expr {$ym-32.15}]
rect metal2 9.55 [expr {$yc-1.7}] [expr {$finger(1)}] [expr {$yc-0.7}]

# VSS: resistor ring, clamp ring and XM2's ring
rect metal1 [expr {$xr+3.53}] [expr {$yc-3.5}] [expr {$xc-4.0}] [expr {$yc-3.015}]
rect metal1 [expr {$xp-10.83}] [expr {$yc-3.5}] [expr {$xp-10.6}] [expr {$y2-0.5}]

# Ports, on the wires that carry the clamp current
rect metal2 12.0 [expr {$yc-1.7}] 14.0 [expr {$yc-0.7}]
label VOUT c metal2
port make 1
rect metal1 [expr {$xc-3.0}] [expr {$yc-3.5}] [expr {$xc+3.0}] [expr {$yc-3.015}]
label VSS c metal1
port make 2

# Drop Magic's empty startup cell, which writeall cannot name
select top cell
catch {cellname delete (UNNAMED)}
writeall force
gds write limiter.gds

} err]} {puts stderr $err; exit 1}
quit -noprompt
