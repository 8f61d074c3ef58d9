# Oravo core layout, run from the project root by Magic in batch mode
drc off
snap internal

# generated cell names follow this seed, so the GDS is the same from run to run
random seed 20251
gds readonly true
gds read build/layout/kit_cells.gds
load core
box 0 0 0 0

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# via stack over a cut area, metal pads grown around it
proc stack {x1 y1 x2 y2 low high {grow 0.1}} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    for {set level $low} {$level <= $high} {incr level} {
        rect m$level [expr {$xa - $grow}] [expr {$y1 - $grow}] [expr {$xb + $grow}] [expr {$y2 + $grow}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level $xa $y1 $xb $y2
    }
}

# A generated cell is placed by its lower-left corner, and its w is per finger
proc device {generator name x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$generator $name {*}$args
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

proc ntap {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# drain buses of a pair on Metal3 and Metal4, each strap coming down on its own side
proc drain_buses {half cut reach} {
    foreach net {tn tp} {
        lassign $::bus($net) bottom top
        foreach layer {m3 m4} { rect $layer -$half $bottom $half $top }
        rect via3 -$cut [expr {$bottom + 0.2}] $cut [expr {$top - 0.2}]
    }
    lassign $::bus(tp) bottom top
    stack -$reach [expr {$bottom + 0.2}] -6.5 [expr {$top - 0.2}] 4 6
    lassign $::bus(tn) bottom top
    stack 6.5 [expr {$bottom + 0.2}] $reach [expr {$top - 0.2}] 4 6
}

set mos {l 0.13 guard 0 conn_gates 1 viagate 0}
set small {l 0.13 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0}

# substrate ring
ptap -75 0 75 1
ptap -75 179 75 180
ptap -75 0 -74 180
ptap 74 0 75 180

# tp and tn straps: an inner finger over the whole height, and an outer one over the
# bank, where the capacitors hang from it; fingers stay under the 30 um slit rule
set band(tp) {103.4 107.7}
set band(tn) {130.5 134.9}
foreach side {-1 1} net {tp tn} other {tn tp} {
    lassign $band($other) low high
    set low [expr {$low - 1.7}]
    set high [expr {$high + 1.7}]
    rect m7 [expr {$side * 6}] 10 [expr {$side * 28.6}] 180
    foreach {bottom top} [list 10 $low $high 180] {
        rect m6 [expr {$side * 6}] $bottom [expr {$side * 28.6}] $top
        rect via6 [expr {$side * 6.5}] [expr {$bottom + 0.5}] [expr {$side * 28.1}] [expr {$top - 0.5}]
    }
    foreach layer {m6 m7} { rect $layer [expr {$side * 30.8}] 21 [expr {$side * 48}] 97 }
    rect via6 [expr {$side * 31.3}] 21.5 [expr {$side * 47.5}] 96.5
    # Bridges taller than 5 um keep the 2.2 um slots between the fingers under the
    # 50 um run of TM2.bR, which a narrow bridge would not break
    foreach bottom {21 39 57 75 91} {
        foreach layer {m6 m7} { rect $layer [expr {$side * 28.6}] $bottom [expr {$side * 30.8}] [expr {$bottom + 6}] }
    }
}

# NMOS pair, A = MN1 (drain tp, gate tn), B = MN2 (drain tn, gate tp)
rect m1 -26 0 26 4.2
foreach layer {m2 m3 m4} { rect $layer -26 1.2 26 4.2 }
foreach via {via1 via2 via3} { rect $via -25.8 1.4 25.8 4.0 }

set bus(tn) {10.4 12.4}
set bus(tp) {14.4 16.4}
drain_buses 25.5 25.3 25.3

# Drains leave on Metal1 above the fingers and sources on Metal2 below, so that
# no drain Metal2 runs beside a source over the fingers
set y 7.0
foreach {name x drain gate} {MN1a -22.8 tp tn MN2a -11.1 tn tp MN2b 0.6 tn tp MN1b 12.3 tp tn} {
    device sg13_lv_nmos $name $x $y w 2 nf 20 topc 0 botc 1 viasrc 0 viadrn 100 {*}$mos
    lassign $bus($drain) bottom top
    for {set i 0} {$i <= 20} {incr i} {
        set xc [expr {$x + 0.15 + 0.51 * $i}]
        if {$i % 2 == 0} {
            rect m2 [expr {$xc - 0.1}] [expr {$y - 0.6}] [expr {$xc + 0.1}] [expr {$y + 0.5}]
            rect m2 [expr {$xc - 0.3}] 3.0 [expr {$xc + 0.3}] [expr {$y - 0.5}]
        } else {
            rect m1 [expr {$xc - 0.15}] [expr {$y + 2.2}] [expr {$xc + 0.15}] [expr {$y + 3.0}]
            rect via1 [expr {$xc - 0.1}] [expr {$y + 2.6}] [expr {$xc + 0.1}] [expr {$y + 2.8}]
            rect m2 [expr {$xc - 0.2}] [expr {$y + 2.5}] [expr {$xc + 0.2}] [expr {$y + 2.9}]
            rect m2 [expr {$xc - 0.3}] [expr {$y + 2.8}] [expr {$xc + 0.3}] $top
            rect via2 [expr {$xc - 0.2}] [expr {$bottom + 0.1}] [expr {$xc + 0.2}] [expr {$top - 0.1}]
        }
    }
    lassign $bus($gate) bottom top
    rect m1 [expr {$x - 0.85}] [expr {$y + 0.05}] [expr {$x + 0.3}] [expr {$y + 0.25}]
    rect m1 [expr {$x - 0.85}] [expr {$y - 0.1}] [expr {$x - 0.25}] [expr {$y + 0.5}]
    rect via1 [expr {$x - 0.65}] [expr {$y + 0.05}] [expr {$x - 0.45}] [expr {$y + 0.25}]
    rect m2 [expr {$x - 0.8}] [expr {$y - 0.05}] [expr {$x - 0.3}] $top
    rect via2 [expr {$x - 0.65}] [expr {$bottom + 0.1}] [expr {$x - 0.45}] [expr {$top - 0.1}]
}

# end dummies, every terminal on vss
foreach {name x} {MNd1 -25.01 MNd2 24.2} {
    device sg13_lv_nmos $name $x $y w 2 topc 0 botc 1 {*}$small
    rect m1 $x [expr {$y + 0.05}] [expr {$x + 0.81}] [expr {$y + 0.6}]
    rect m1 [expr {$x + 0.02}] 4.0 [expr {$x + 0.28}] [expr {$y + 0.1}]
}

# fixed capacitors, bottom plates crossing to the other strap
device cap_cmim CT1 -47.9 23.3 w 13 l 13
device cap_cmim CT2 33.7 23.3 w 13 l 13
rect m5 -47.9 17.3 -46.9 23.7
rect m4 -47.9 17.4 10.0 18.2
rect via4 -47.8 17.5 -47.0 18.1
stack 6.6 17.2 9.8 18.4 4 6
rect m5 46.9 19.1 47.9 23.7
rect m4 -10.0 19.2 47.9 20.0
rect via4 47.0 19.3 47.8 19.9
stack -9.8 19.0 -6.6 20.2 4 6

# bank units: lane, bit, slot and name; lane 0 holds unit 0 and CT, lanes 1 to 3 two units each
set units {{0 0 inner 0} {1 1 inner 1_0} {1 1 outer 1_1} {2 2 inner 2_0} {2 2 outer 2_1} {3 2 inner 2_2} {3 2 outer 2_3}}
set gate_x {-9.0 -9.8 -10.6}
set nb_x {9.0 9.8 10.6}
set nb_y {32.0 33.2 34.4}

# a leaves on Metal2 upwards, b on Metal1 downwards, so no b Metal2 runs beside an a column
proc bank_switch {name y0 gx} {
    device sg13_lv_nmos $name -7.8 [expr {$y0 + 1.6}] w 2 nf 30 topc 1 botc 0 viasrc 0 viadrn 100 {*}$::mos
    for {set i 0} {$i <= 30} {incr i} {
        set xc [expr {-7.65 + 0.51 * $i}]
        if {$i % 2 == 0} {
            rect m2 [expr {$xc - 0.1}] [expr {$y0 + 3.6}] [expr {$xc + 0.1}] [expr {$y0 + 4.1}]
            rect m2 [expr {$xc - 0.25}] [expr {$y0 + 4.0}] [expr {$xc + 0.25}] [expr {$y0 + 6.3}]
            rect via2 [expr {$xc - 0.15}] [expr {$y0 + 5.0}] [expr {$xc + 0.15}] [expr {$y0 + 6.2}]
        } else {
            rect m1 [expr {$xc - 0.15}] [expr {$y0 + 0.1}] [expr {$xc + 0.15}] [expr {$y0 + 2.0}]
            rect via1 [expr {$xc - 0.1}] [expr {$y0 + 0.2}] [expr {$xc + 0.1}] [expr {$y0 + 1.3}]
            rect m2 [expr {$xc - 0.2}] [expr {$y0 + 0.1}] [expr {$xc + 0.2}] [expr {$y0 + 1.4}]
            rect m2 [expr {$xc - 0.25}] [expr {$y0 - 0.4}] [expr {$xc + 0.25}] [expr {$y0 + 1.3}]
            rect via2 [expr {$xc - 0.15}] [expr {$y0 - 0.3}] [expr {$xc + 0.15}] [expr {$y0 + 0.9}]
        }
    }
    rect m3 -7.9 [expr {$y0 - 0.4}] 14.5 [expr {$y0 + 1.6}]
    rect m3 -14.5 [expr {$y0 + 4.9}] 7.9 [expr {$y0 + 6.3}]
    rect m1 [expr {$gx - 0.3}] [expr {$y0 + 3.9}] -7.55 [expr {$y0 + 4.1}]
    stack [expr {$gx - 0.25}] [expr {$y0 + 3.75}] [expr {$gx + 0.25}] [expr {$y0 + 4.25}] 1 4
}

foreach unit $units {
    lassign $unit lane bit slot tag
    set base [expr {21.0 + 19 * $lane}]
    set gx [lindex $gate_x $bit]
    if {$slot eq "inner"} {
        device cap_cmim CA$tag -28.2 [expr {$base + 3.8}] w 14 l 14
        device cap_cmim CB$tag 13.0 [expr {$base + 3.8}] w 14 l 14
        set y0 [expr {$base + 4.0}]
        bank_switch MS$tag $y0 $gx
        stack -16.9 [expr {$y0 + 5.0}] -11.9 [expr {$y0 + 8.0}] 3 5
        rect m3 -14.5 [expr {$y0 + 6.3}] 7.9 [expr {$y0 + 7.5}]
        stack 11.9 [expr {$y0 - 0.3}] 16.9 [expr {$y0 + 2.6}] 3 5
        set wire_y [expr {$base + 10.0}]
        set tab {-29.3 -28.0}
    } else {
        device cap_cmim CA$tag -46.4 [expr {$base + 3.8}] w 14 l 14
        device cap_cmim CB$tag 31.2 [expr {$base + 3.8}] w 14 l 14
        set y0 [expr {$base - 3.0}]
        bank_switch MS$tag $y0 $gx
        stack -16.9 [expr {$base + 0.5}] -11.9 [expr {$base + 3.2}] 3 4
        stack 11.9 [expr {$y0 - 0.3}] 16.9 [expr {$base - 0.5}] 3 4
        foreach side {-1 1} {
            rect m4 [expr {$side * 11.8}] [expr {$base + 0.3}] [expr {$side * 39.9}] [expr {$base + 3.3}]
            rect m5 [expr {$side * 33.0}] [expr {$base + 0.5}] [expr {$side * 40.0}] [expr {$base + 4.0}]
            rect via4 [expr {$side * 33.2}] [expr {$base + 0.7}] [expr {$side * 39.8}] [expr {$base + 3.1}]
            rect m3 [expr {$side * 17.3}] [expr {$base + 0.3}] [expr {$side * 39.9}] [expr {$base + 3.3}]
            rect via3 [expr {$side * 17.4}] [expr {$base + 0.5}] [expr {$side * 39.8}] [expr {$base + 3.1}]
        }
        rect m4 11.8 [expr {$y0 - 0.4}] 17.0 [expr {$base + 3.3}]
        set wire_y [expr {$base + 13.0}]
        set tab {-47.6 -46.2}
    }

    # bias resistors, a or b end on top, nb end below
    set index [lsearch $units $unit]
    foreach side {-1 1} prefix {RA RB} {
        set xr [expr {$side * (49.5 + 1.8 * $index)}]
        set xa [expr {$xr + $side * 0.9}]
        device rppd $prefix$tag [expr {$xr - 0.45}] 40.0 w 0.5 l 30 bar 0 guard 0
        stack [expr {$xr - 0.1}] 40.27 [expr {$xr + 0.1}] 40.47 2 3
        set ny [lindex $nb_y $bit]
        rect m3 [expr {$xr - 0.2}] $ny [expr {$xr + 0.2}] 40.57
        rect via2 [expr {$xr - 0.1}] [expr {$ny + 0.15}] [expr {$xr + 0.1}] [expr {$ny + 0.35}]
        stack [expr {$xr - 0.1}] 70.75 [expr {$xr + 0.1}] 70.95 2 3
        rect m3 [expr {min($xr, $xa) - 0.2}] 70.6 [expr {max($xr, $xa) + 0.2}] 71.1
        rect m3 [expr {$xa - 0.2}] [expr {min($wire_y, 70.6)}] [expr {$xa + 0.2}] [expr {max($wire_y + 1.0, 71.1)}]
        lassign $tab outer inner
        rect m4 [expr {$xa + $side * 0.3}] $wire_y [expr {-$side * $inner}] [expr {$wire_y + 1.0}]
        rect via3 [expr {$xa - 0.1}] [expr {$wire_y + 0.4}] [expr {$xa + 0.1}] [expr {$wire_y + 0.6}]
        rect m5 [expr {-$side * $outer}] [expr {$wire_y - 0.2}] [expr {-$side * $inner}] [expr {$wire_y + 1.2}]
        rect via4 [expr {-$side * ($outer + 0.15)}] [expr {$wire_y + 0.1}] [expr {-$side * ($outer + 0.95)}] [expr {$wire_y + 0.9}]
    }
}

# band drivers: NMOS row on a substrate-tie rail, PMOS row under an n-tap rail
set drive 96.5
set g_y {100.5 101.2 101.9}
set n_y {97.9 97.1 96.3}

# nb lines across the bank, g lines down the channel
foreach ny $nb_y nx $nb_x top $n_y {
    rect m2 -61 $ny 61 [expr {$ny + 0.5}]
    stack [expr {$nx - 0.1}] [expr {$ny + 0.15}] [expr {$nx + 0.1}] [expr {$ny + 0.35}] 2 4
    rect m4 [expr {$nx - 0.2}] $ny [expr {$nx + 0.2}] [expr {$top + 0.4}]
}
foreach gx $gate_x top $g_y {
    rect m4 [expr {$gx - 0.2}] 22.0 [expr {$gx + 0.2}] [expr {$top + 0.4}]
}

# substrate strips beside the switches
ptap -12.2 10.0 -11.2 [expr {$drive - 0.6}]
ptap 11.2 10.0 12.2 [expr {$drive - 0.6}]

ptap -74 [expr {$drive - 1.4}] 74 [expr {$drive - 0.6}]
rect nwell -8.6 [expr {$drive + 2.7}] 3.9 [expr {$drive + 7.8}]
rect nwell 6.4 [expr {$drive + 2.7}] 12.6 [expr {$drive + 7.8}]
ntap -8.3 [expr {$drive + 6.3}] 3.6 [expr {$drive + 7.3}]
ntap 6.7 [expr {$drive + 6.3}] 12.3 [expr {$drive + 7.3}]

proc inverter {name x wn wp} {
    set y $::drive
    set py [expr {$y + 3.0}]
    device sg13_lv_nmos ${name}N $x $y w $wn topc 1 botc 0 {*}$::small
    device sg13_lv_pmos ${name}P [expr {$x - 0.31}] $py w $wp topc 0 botc 1 {*}$::small
    set ntop [expr {$y + 0.18 + $wn - 0.07}]
    set ptop [expr {$py + 0.37 + $wp - 0.07}]
    rect m1 [expr {$x + 0.02}] [expr {$y - 0.7}] [expr {$x + 0.28}] [expr {$y + 0.3}]
    rect m1 [expr {$x + 0.02}] [expr {$ptop - 0.1}] [expr {$x + 0.28}] [expr {$y + 6.5}]
    rect m1 [expr {$x + 0.275}] [expr {$y + $wn + 0.32}] [expr {$x + 0.535}] [expr {$py + 0.23}]
    rect m1 [expr {$x - 0.7}] [expr {$y + 1.9}] [expr {$x - 0.2}] [expr {$y + 2.4}]
    rect m1 [expr {$x - 0.7}] [expr {$y + 1.95}] [expr {$x + 0.4}] [expr {$y + 2.25}]
    rect via1 [expr {$x - 0.55}] [expr {$y + 2.05}] [expr {$x - 0.35}] [expr {$y + 2.25}]
    rect m2 [expr {$x + 0.54}] [expr {$y + 0.25}] [expr {$x + 0.78}] [expr {$ptop + 0.6}]
    rect via1 [expr {$x + 0.56}] [expr {$y + 0.33}] [expr {$x + 0.76}] [expr {$y + 0.53}]
    rect via1 [expr {$x + 0.56}] [expr {$py + 0.5}] [expr {$x + 0.76}] [expr {$py + 0.7}]
}

for {set bit 0} {$bit < 3} {incr bit} {
    set x1 [expr {-8.0 + 4.0 * $bit}]
    set x2 [expr {$x1 + 2.0}]
    set x3 [expr {7.0 + 2.0 * $bit}]
    inverter MD1_$bit $x1 0.5 1
    inverter MD2_$bit $x2 1 2
    inverter MD3_$bit $x3 0.5 1
    rect m2 [expr {$x1 - 0.7}] [expr {$drive + 1.9}] [expr {$x1 - 0.2}] [expr {$drive + 2.4}]
    pin band$bit m1 [expr {$x1 - 0.45}] [expr {$drive + 2.15}]

    # bn to the second inverter
    rect m2 [expr {$x1 + 0.54}] [expr {$drive + 1.95}] [expr {$x2 - 0.3}] [expr {$drive + 2.35}]

    # g to the switches and the third inverter
    set gy [lindex $g_y $bit]
    set gx [lindex $gate_x $bit]
    rect m3 [expr {$gx - 0.3}] $gy [expr {$x3 - 0.2}] [expr {$gy + 0.4}]
    rect via2 [expr {$x2 + 0.56}] [expr {$gy + 0.1}] [expr {$x2 + 0.76}] [expr {$gy + 0.3}]
    rect m2 [expr {$x2 + 0.54}] [expr {$drive + 3.5}] [expr {$x2 + 0.78}] [expr {$gy + 0.45}]
    stack [expr {$gx - 0.1}] [expr {$gy + 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.3}] 3 4
    rect m2 [expr {$x3 - 0.7}] [expr {$drive + 1.9}] [expr {$x3 - 0.2}] [expr {$gy + 0.45}]
    rect via2 [expr {$x3 - 0.55}] [expr {$gy + 0.1}] [expr {$x3 - 0.35}] [expr {$gy + 0.3}]

    # nb down to the resistors
    set ny [lindex $n_y $bit]
    set nx [lindex $nb_x $bit]
    rect m3 [expr {min($nx, $x3 + 0.66) - 0.3}] $ny [expr {max($nx, $x3 + 0.66) + 0.3}] [expr {$ny + 0.4}]
    rect m2 [expr {$x3 + 0.54}] [expr {$ny - 0.05}] [expr {$x3 + 0.78}] [expr {$drive + 0.5}]
    rect via2 [expr {$x3 + 0.56}] [expr {$ny + 0.1}] [expr {$x3 + 0.76}] [expr {$ny + 0.3}]
    stack [expr {$nx - 0.1}] [expr {$ny + 0.1}] [expr {$nx + 0.1}] [expr {$ny + 0.3}] 3 4
}
pin vdd m1 -2.0 [expr {$drive + 6.8}]

# ptail to the third inverters, down the right side
set rail_y [expr {$drive + 6.4}]
rect m2 6.7 $rail_y 66.5 [expr {$rail_y + 0.8}]
rect via1 6.9 [expr {$rail_y + 0.2}] 12.1 [expr {$rail_y + 0.6}]
rect m2 65.5 $rail_y 66.5 174.0
rect m2 26.0 172.5 66.5 174.0

# varactor row: tp feed below, tn feed above; each feed also runs on TopMetal1 under
# the other strap, which is TopMetal2 only there
set row 107.5
foreach net {tp tn} bottom [list 103.8 [expr {$row + 23.4}]] {
    foreach layer {m4 m5} { rect $layer -38 $bottom 38 [expr {$bottom + 3.6}] }
    rect via4 -37.8 [expr {$bottom + 0.2}] 37.8 [expr {$bottom + 3.4}]
    set feed($net) $bottom
    lassign $band($net) low high
    rect m6 -38.6 $low 38.6 $high
    rect via5 -37.8 [expr {$bottom + 0.1}] 37.8 [expr {$bottom + 3.5}]
}
rect m1 -38 [expr {$row + 22.2}] 38 [expr {$row + 22.8}]
pin vtune m1 0 [expr {$row + 22.5}]

# Units alternate in orientation so that neighbours face each other with the same net,
# which keeps the Metal2 rail straps of tp and tn apart
set rails {}
for {set i 0} {$i < 10} {incr i} {
    if {$i < 5} {
        set bx [expr {-37.0 + 7.5 * $i}]
        set turn [expr {$i % 2 ? "90" : "90h"}]
    } else {
        set bx [expr {-(-37.0 + 7.5 * (9 - $i)) - 6.07}]
        set turn [expr {(9 - $i) % 2 ? "90h" : "90"}]
    }
    box [um $bx] [um $row] [um $bx] [um $row]
    getcell svaricap_unit $turn
    set left [expr {$turn eq "90h" ? "tp" : "tn"}]
    set right [expr {$turn eq "90h" ? "tn" : "tp"}]
    lappend rails [list [expr {$bx + 0.79}] $left] [list [expr {$bx + 5.28}] $right]
    set wc [expr {$bx + 3.035}]
    rect m1 [expr {$wc - 0.48}] [expr {$row + 21.56}] [expr {$wc + 0.48}] [expr {$row + 22.75}]
}

# rail straps, each with its own cuts into the feed
proc strap {x1 x2 net row} {
    set bottom [expr {$::feed($net) + 0.2}]
    set top [expr {$::feed($net) + 3.6}]
    if {$net eq "tp"} {
        rect m2 $x1 $bottom $x2 [expr {$row + 21.2}]
    } else {
        rect m2 $x1 [expr {$row + 0.8}] $x2 $top
    }
    rect m3 $x1 $bottom $x2 $top
    rect via2 [expr {$x1 + 0.1}] [expr {$bottom + 0.2}] [expr {$x2 - 0.1}] [expr {$top - 0.2}]
    rect via3 [expr {$x1 + 0.1}] [expr {$bottom + 0.2}] [expr {$x2 - 0.1}] [expr {$top - 0.2}]
}

foreach rail $rails {
    lassign $rail x net
    rect via1 [expr {$x - 0.1}] [expr {$row + 0.9}] [expr {$x + 0.1}] [expr {$row + 21.1}]
}
lassign [lindex $rails 0] x net
strap [expr {$x - 1.2}] [expr {$x + 0.13}] $net $row
for {set i 1} {$i < 19} {incr i 2} {
    lassign [lindex $rails $i] x1 net
    lassign [lindex $rails [expr {$i + 1}]] x2
    strap [expr {$x1 - 0.13}] [expr {$x2 + 0.13}] $net $row
}
lassign [lindex $rails end] x net
strap [expr {$x - 0.13}] [expr {$x + 1.2}] $net $row

# coupling capacitors and gate resistors
device cap_cmim CC2 -28.8 136.5 w 21 l 21
device cap_cmim CC1 6.6 136.5 w 21 l 21
device rppd RG2 -37.0 137.0 w 0.5 l 20 bar 0 guard 0
device rppd RG1 36.1 137.0 w 0.5 l 20 bar 0 guard 0
rect m2 -36.8 135.6 36.8 136.2
pin vbp m2 0 135.9
rect m3 -37.2 159.0 0.6 160.0
rect m3 -25.2 160.6 37.2 161.6
foreach xc {-36.55 36.55} gp_top {160.0 161.6} {
    rect m2 [expr {$xc - 0.25}] 135.6 [expr {$xc + 0.25}] 137.6
    rect m2 [expr {$xc - 0.25}] 157.65 [expr {$xc + 0.25}] $gp_top
    rect via2 [expr {$xc - 0.15}] [expr {$gp_top - 0.8}] [expr {$xc + 0.15}] [expr {$gp_top - 0.2}]
}
rect m5 -20.1 158.4 -15.9 160.1
rect m4 -20.1 158.9 -15.9 160.1
rect via3 -20 159.1 -16 159.9
rect via4 -20 159.1 -16 159.9
rect m5 15.9 158.4 20.1 161.7
rect m4 15.9 160.5 20.1 161.7
rect via3 16 160.7 20 161.5
rect via4 16 160.7 20 161.5

# PMOS pair on ptail, A = MP1 (drain tp, gate gp1), B = MP2 (drain tn, gate gp2)
set bus(tn) {162.2 164.2}
set bus(tp) {166.0 168.0}
set gp(gp1) {160.6 161.6}
set gp(gp2) {159.0 160.0}
drain_buses 27 26.8 26.6

rect nwell -27.5 168.8 27.5 176.5
ntap -27 174.0 27 175.0
foreach layer {m2 m3} { rect $layer -27 172.5 27 176.0 }
rect via1 -26.8 174.1 26.8 174.9
rect via2 -26.8 172.6 26.8 175.9
pin ptail m3 0 174.5

set y 169.0
foreach {name x drain gate} {MP1a -24.04 tp gp1 MP2a -11.72 tn gp2 MP2b 0.6 tn gp2 MP1b 12.92 tp gp1} {
    device sg13_lv_pmos $name $x $y w 2 nf 20 topc 1 botc 0 viasrc 0 viadrn 100 {*}$mos
    lassign $bus($drain) bottom top
    for {set i 0} {$i <= 20} {incr i} {
        set xc [expr {$x + 0.46 + 0.51 * $i}]
        if {$i % 2 == 0} {
            rect m2 [expr {$xc - 0.1}] [expr {$y + 2.2}] [expr {$xc + 0.1}] [expr {$y + 3.2}]
            rect m2 [expr {$xc - 0.3}] [expr {$y + 3.1}] [expr {$xc + 0.3}] 172.6
        } else {
            rect m1 [expr {$xc - 0.15}] [expr {$y - 0.3}] [expr {$xc + 0.15}] [expr {$y + 0.5}]
            rect via1 [expr {$xc - 0.1}] [expr {$y - 0.2}] [expr {$xc + 0.1}] [expr {$y + 0.0}]
            rect m2 [expr {$xc - 0.2}] [expr {$y - 0.3}] [expr {$xc + 0.2}] [expr {$y + 0.1}]
            rect m2 [expr {$xc - 0.3}] $bottom [expr {$xc + 0.3}] [expr {$y - 0.2}]
            rect via2 [expr {$xc - 0.2}] [expr {$bottom + 0.1}] [expr {$xc + 0.2}] [expr {$top - 0.1}]
        }
    }
    lassign $gp($gate) bottom top
    rect m1 [expr {$x - 0.65}] [expr {$y + 2.43}] [expr {$x + 0.5}] [expr {$y + 2.63}]
    rect m1 [expr {$x - 0.7}] [expr {$y + 2.2}] [expr {$x - 0.0}] [expr {$y + 2.8}]
    rect via1 [expr {$x - 0.45}] [expr {$y + 2.4}] [expr {$x - 0.25}] [expr {$y + 2.6}]
    rect m2 [expr {$x - 0.6}] $bottom [expr {$x - 0.1}] [expr {$y + 2.7}]
    rect via2 [expr {$x - 0.45}] [expr {$bottom + 0.2}] [expr {$x - 0.25}] [expr {$top - 0.2}]
}
foreach {name x} {MPd1 -26.87 MPd2 25.44} {
    device sg13_lv_pmos $name $x $y w 2 topc 1 botc 0 {*}$small
    rect m1 [expr {$x + 0.33}] [expr {$y + 2.1}] [expr {$x + 1.1}] [expr {$y + 2.65}]
    rect m1 [expr {$x + 0.33}] [expr {$y + 2.5}] [expr {$x + 0.59}] 174.3
}

# ports
pin vss m3 0 2.7
pin tp m7 -27 179
pin tn m7 27 179

select top cell
gds write build/layout/core_magic.gds
puts "core.tcl finished"
quit -noprompt
