# hs_core layout

# Draw rectangles, vias and wires, in um
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack Metal1 to Metal3; the Metal2 pad is drawn tall to meet the Metal2 area rule
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

proc track {layer y x0 x1} {
    rect $layer [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
}

proc column {x y0 y1} {
    rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

proc trunk {x y0 y1} {
    rect m3 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
}

proc port_label {name layer x0 y0 x1 y1 index} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

# Find sources, drains and gates of a generated device. Its origin is the poly
# centre, its diffusion centre lies 0.095 below, its gate contact 0.22 beyond the diffusion.
proc pitch {l} { return [expr {$l + 0.38}] }
proc sd_x {xc l nf i} { return [expr {$xc + ($i - $nf / 2.0) * [pitch $l]}] }
proc gate_x {xc l nf j} { return [expr {$xc + ($j - ($nf - 1) / 2.0) * [pitch $l]}] }

# Place a device whose diffusion spans y0 to y0 + w; flipped devices have their gate contacts below
proc place {cell name x y0 w flip} {
    if {$flip} {
        set origin [expr {$y0 + $w / 2.0 - 0.095}]
        getcell $cell v child 0 0 parent ${x}um ${origin}um
    } else {
        set origin [expr {$y0 + $w / 2.0 + 0.095}]
        getcell $cell child 0 0 parent ${x}um ${origin}um
    }
    identify $name
}

# Generate the devices with the kit's generator
proc device {type args} {
    return [magic::gencell_makecell sg13g2::$type {*}$args guard 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0 doports 0]
}
set pair_n [device sg13_lv_nmos w 1 l 0.25 nf 10]
set pair_p [device sg13_lv_pmos w 1 l 0.25 nf 10]
set trim_n [device sg13_lv_nmos w 3 l 0.13 nf 1]
set tail_n [device sg13_lv_nmos w 2 l 0.13 nf 2]
set weak_p [device sg13_lv_pmos w 0.15 l 0.3 nf 1]
set pass_p [device sg13_lv_pmos w 2.5 l 0.13 nf 1]
set pre_p [device sg13_lv_pmos w 4 l 0.13 nf 1]
set eq_p [device sg13_lv_pmos w 2 l 0.13 nf 1]

load hs_core -silent
box values 0 0 0 0

# Set the rows, as the bottom of each diffusion. The cell is mirror-symmetric
# about x = 0 with the OUT, BL and PULL side on the left, apart from the twists of
# the pair tracks at the centre; Metal2 runs across in the channels between the
# rows and Metal3 runs up.
set half 7.2
set row_tail 4.5
set row_nmos 6.6
set row_pmos 9.72
set row_pass 13.9

# Set the channel tracks
set y_sae 0.9
set y_tail 4.8
set y_low 5.3
set y_high 6.0
set y_gate_low 8.35
set y_gate_high 8.9
set y_vddp 11.2
set y_outb 11.75
set y_out 12.3
set y_shield 12.85
set y_bl 13.4
set y_top_gate 18.65
set y_vss_rail 0.25
set y_vddp_rail 19.5

# Set the trunks, left side
set x_out 4.755
set x_pull 5.4
set x_sae 6.0
set x_vss 6.6
set x_vddp 4.0

# Tie the substrate along the bottom
rect psd -$half 0 $half 0.5
rect psc [expr {-$half + 0.15}] 0.12 [expr {$half - 0.15}] 0.38
rect m1 -$half 0.1 $half 0.4

# Draw the well and tie it along the top
rect nwell -[expr {$half + 0.4}] 8.6 [expr {$half + 0.4}] [expr {$y_vddp_rail + 0.65}]
rect nsd -$half [expr {$y_vddp_rail - 0.25}] $half [expr {$y_vddp_rail + 0.25}]
rect nsc [expr {-$half + 0.15}] [expr {$y_vddp_rail - 0.13}] [expr {$half - 0.15}] [expr {$y_vddp_rail + 0.13}]
rect m1 -$half [expr {$y_vddp_rail - 0.15}] $half [expr {$y_vddp_rail + 0.15}]

# Place the tail NMOS as two fingers, VSS outside and TAIL in the middle
place $tail_n tail 0 [expr {$row_tail - 2}] 2 1
foreach side {-1 1} {
    stack [expr {$side * 0.51}] 4.0
    trunk [expr {$side * 0.51}] $y_vss_rail 4.0
    stack [expr {$side * 0.51}] $y_vss_rail
    set gate [expr {$side * 0.255}]
    column $gate [expr {$y_sae - 0.15}] [expr {$row_tail - 2 - 0.14}]
    via1 $gate $y_sae
}
column 0 [expr {$row_tail - 0.07}] [expr {$y_tail + 0.13}]
track m2 $y_sae -$x_sae $x_sae

# Place the trim NMOS, XMN3 (OUT, PULL) on the left and XMN4 (OUTB, PULLB) on the right
place $trim_n trim_out -4.5 [expr {$row_tail - 3}] 3 1
place $trim_n trim_outb 4.5 [expr {$row_tail - 3}] 3 1
foreach side {-1 1} {
    stack [expr {$side * $x_out}] 4.0
    column [expr {$side * 4.245}] [expr {$row_tail - 0.07}] [expr {$y_low + 0.15}]
    via1 [expr {$side * 4.245}] $y_low
    column [expr {$side * 4.5}] 0.6 [expr {$row_tail - 3 - 0.14}]
    track m2 $y_low [expr {min($side * 4.245, $side * $x_pull)}] [expr {max($side * 4.245, $side * $x_pull)}]
}

# Place the offset-setting NMOS pair in common centroid, one row of ten fingers
# (dummy A A B B B B A A dummy), where A is XMN1 (PULL, gate OUTB) and B is XMN2 (PULLB, gate OUT)
place $pair_n pair_n 0 $row_nmos 1 0
set pair_nets {TAIL TAIL PULL TAIL PULLB TAIL PULLB TAIL PULL TAIL TAIL}
set gate_nets {DUMMY OUTB OUTB OUT OUT OUT OUT OUTB OUTB DUMMY}
for {set i 0} {$i <= 10} {incr i} {
    set x [sd_x 0 0.25 10 $i]
    switch [lindex $pair_nets $i] {
        TAIL {
            column $x [expr {$y_tail - 0.13}] [expr {$row_nmos + 0.07}]
            continue
        }
        PULL {set y [expr {$x < 0 ? $y_low : $y_high}]}
        PULLB {set y [expr {$x < 0 ? $y_high : $y_low}]}
    }
    column $x [expr {$y - 0.15}] [expr {$row_nmos + 0.07}]
    via1 $x $y
}

# Join the TAIL sources on Metal1 below both drain tracks
rect m1 -3.28 [expr {$y_tail - 0.13}] 3.28 [expr {$y_tail + 0.13}]

# Twist PULL and PULLB at the centre so that each runs on both tracks: PULL on the low
# track at left and the high track at right, PULLB the other way. PULLB changes track
# on Metal2 and PULL crosses over it on Metal3. The Metal2 step crosses the TAIL
# column and adds its coupling to whichever net owns it; with the step on PULLB
# the mismatch-free core has the smaller offset.
track m2 $y_low -$x_pull -0.63
track m2 $y_high 0.63 1.89
track m2 $y_low 0 $x_pull
track m2 $y_high -1.89 0
rect m2 -0.15 $y_low 0.15 $y_high
via2 -0.63 $y_low
via2 0.63 $y_high
track m3 $y_low -0.63 0.63
rect m3 0.48 $y_low 0.78 $y_high

# Place the latch PMOS pair the same way, flipped, where A is XMP3 (OUT, gate
# OUTB) and B is XMP4 (OUTB, gate OUT)
place $pair_p pair_p 0 $row_pmos 1 1
set latch_nets {VDDP VDDP OUT VDDP OUTB VDDP OUTB VDDP OUT VDDP VDDP}
for {set i 0} {$i <= 10} {incr i} {
    set x [sd_x 0 0.25 10 $i]
    switch [lindex $latch_nets $i] {
        VDDP {set y $y_vddp}
        OUT {set y $y_out}
        OUTB {set y $y_outb}
    }
    column $x [expr {$row_pmos + 1 - 0.07}] [expr {$y + 0.15}]
    via1 $x $y
}

# Join the gates of both pairs in shared columns, NMOS contacts below and PMOS contacts above
set pad_n [expr {$row_nmos + 1 + 0.22}]
set pad_p [expr {$row_pmos - 0.22}]
for {set j 0} {$j < 10} {incr j} {
    set x [gate_x 0 0.25 10 $j]
    switch [lindex $gate_nets $j] {
        OUT {
            column $x [expr {$pad_n - 0.08}] [expr {$pad_p + 0.08}]
            via1 $x [expr {$x < 0 ? $y_gate_low : $y_gate_high}]
        }
        OUTB {
            column $x [expr {$pad_n - 0.08}] [expr {$pad_p + 0.08}]
            via1 $x [expr {$x < 0 ? $y_gate_high : $y_gate_low}]
        }
    }
}

# Twist the gate tracks the same way, OUT stepping on Metal2 and OUTB crossing on Metal3
track m2 $y_gate_low -$x_out 0
track m2 $y_gate_high 0 2.205
rect m2 -0.15 $y_gate_low 0.15 $y_gate_high
track m2 $y_gate_low 0.63 $x_out
track m2 $y_gate_high -2.205 -0.63
via2 0.63 $y_gate_low
via2 -0.63 $y_gate_high
track m3 $y_gate_low -0.63 0.63
rect m3 -0.78 $y_gate_low -0.48 $y_gate_high

# Tie each end dummy gate to its outer source, TAIL below and VDDP above
foreach side {-1 1} {
    set outer [expr {$side * 3.15}]
    set gate [expr {$side * 2.835}]
    rect m1 [expr {min($outer, $gate) - 0.13}] [expr {$pad_n - 0.08}] [expr {max($outer, $gate) + 0.13}] [expr {$pad_n + 0.08}]
    column $outer [expr {$row_nmos + 0.5}] [expr {$pad_n + 0.08}]
    rect m1 [expr {min($outer, $gate) - 0.13}] [expr {$pad_p - 0.08}] [expr {max($outer, $gate) + 0.13}] [expr {$pad_p + 0.08}]
    column $outer [expr {$pad_p - 0.08}] [expr {$row_pmos + 0.5}]
}

# Give OUT a TAIL plate under its gate track. The end dummies are tied to TAIL
# and sit beside the outer gates, which are OUTB, so without it the falling
# tail couples into OUTB alone.
rect m1 -5.2 [expr {$pad_n - 0.08}] -3.2 8.45

# Place the weak PMOS XMP5 (PULL, OUT) and XMP6 (PULLB, OUTB) beside the latch pair, gates to VSS
foreach side {-1 1} {
    set xc [expr {$side * 5.03}]
    getcell $weak_p v child 0 0 parent ${xc}um 10.2um
    identify [expr {$side < 0 ? "weak_out" : "weak_outb"}]
    set outer [expr {$side * $x_pull}]
    set inner [expr {$side * 4.66}]
    column $outer 10.22 10.65
    stack $outer 10.4
    column $inner 10.22 [expr {($side < 0 ? $y_out : $y_outb) + 0.15}]
    via1 $inner [expr {$side < 0 ? $y_out : $y_outb}]
    set y_stub $y_gate_high
    column $xc [expr {$y_stub - 0.15}] 10.0
    via1 $xc $y_stub
    track m2 $y_stub [expr {min($xc, $side * $x_vss)}] [expr {max($xc, $side * $x_vss)}]
    via2 [expr {$side * $x_vss}] $y_stub
    trunk [expr {$side * $x_vss}] $y_vss_rail $y_stub
    stack [expr {$side * $x_vss}] $y_vss_rail
}

# Place the pass gates, precharge and equalize with their sources and drains facing down
place $pass_p pass_out -3.0 $row_pass 2.5 0
place $pass_p pass_outb 3.0 $row_pass 2.5 0
place $pre_p pre_bl -1.515 $row_pass 4 0
place $pre_p pre_blb 1.515 $row_pass 4 0
place $eq_p eq 0 $row_pass 2 0
foreach side {-1 1} {
    column [expr {$side * 3.255}] [expr {($side < 0 ? $y_out : $y_outb) - 0.15}] [expr {$row_pass + 0.07}]
    via1 [expr {$side * 3.255}] [expr {$side < 0 ? $y_out : $y_outb}]
    foreach x {2.745 1.77 0.255} {
        column [expr {$side * $x}] [expr {$y_bl - 0.15}] [expr {$row_pass + 0.07}]
        via1 [expr {$side * $x}] $y_bl
    }
    column [expr {$side * 1.26}] [expr {$y_vddp - 0.15}] [expr {$row_pass + 0.07}]
    via1 [expr {$side * 1.26}] $y_shield
}
track m2 $y_vddp -$x_vddp $x_vddp

# Shield the bit-line tracks from OUT, which would otherwise run beside BL alone
track m2 $y_shield -$x_vddp $x_vddp
track m2 $y_out -$x_out 1.89
track m2 $y_outb -1.89 $x_out
rect m2 -2.895 [expr {$y_bl - 0.15}] -0.11 [expr {$y_bl + 0.15}]
rect m2 0.11 [expr {$y_bl - 0.15}] 2.895 [expr {$y_bl + 0.15}]

# Bring the top row's gates up to its track
foreach side {-1 1} {
    column [expr {$side * 3.0}] [expr {$row_pass + 2.5 + 0.14}] [expr {$y_top_gate + 0.15}]
    via1 [expr {$side * 3.0}] $y_top_gate
    track m2 $y_top_gate [expr {min($side * 3.0, $side * $x_sae)}] [expr {max($side * 3.0, $side * $x_sae)}]
    column [expr {$side * 1.515}] [expr {$row_pass + 4 + 0.14}] [expr {$y_top_gate + 0.15}]
    via1 [expr {$side * 1.515}] $y_top_gate
}
track m2 $y_top_gate -1.515 1.515
column 0 [expr {$row_pass + 2 + 0.14}] [expr {$y_top_gate + 0.15}]

# Run the OUT, PULL, SAE and VDDP trunks, mirrored on the right
foreach side {-1 1} {
    set x [expr {$side * $x_out}]
    trunk $x 4.0 $y_out
    via2 $x $y_gate_low
    via2 $x [expr {$side < 0 ? $y_out : $y_outb}]
    set x [expr {$side * $x_pull}]
    trunk $x $y_low 10.4
    via2 $x $y_low
    set x [expr {$side * $x_sae}]
    trunk $x $y_sae $y_top_gate
    via2 $x $y_sae
    via2 $x $y_top_gate
    set x [expr {$side * $x_vddp}]
    trunk $x $y_vddp $y_vddp_rail
    via2 $x $y_vddp
    via2 $x $y_shield
    stack $x $y_vddp_rail
}

# Label the ports in the schematic's order
port_label BL m2 -2.4 [expr {$y_bl - 0.1}] -2.2 [expr {$y_bl + 0.1}] 1
port_label BLB m2 2.2 [expr {$y_bl - 0.1}] 2.4 [expr {$y_bl + 0.1}] 2
port_label PREB m2 -0.6 [expr {$y_top_gate - 0.1}] -0.4 [expr {$y_top_gate + 0.1}] 3
port_label EQB m1 -0.1 [expr {$y_top_gate - 1.1}] 0.1 [expr {$y_top_gate - 0.9}] 4
port_label SAE m2 -3.0 [expr {$y_sae - 0.1}] -2.8 [expr {$y_sae + 0.1}] 5
port_label VF m1 -4.6 0.7 -4.4 0.9 6
port_label VS m1 4.4 0.7 4.6 0.9 7
port_label OUT m2 -3.8 [expr {$y_out - 0.1}] -3.6 [expr {$y_out + 0.1}] 8
port_label OUTB m2 3.6 [expr {$y_outb - 0.1}] 3.8 [expr {$y_outb + 0.1}] 9
port_label VDDP m1 -0.1 [expr {$y_vddp_rail - 0.1}] 0.1 [expr {$y_vddp_rail + 0.1}] 10
port_label VSS m1 -0.1 0.15 0.1 0.35 11

# Check and write the GDS
select top cell
drc catchup
puts "hs_core: magic drc count [drc list count total]"
puts "hs_core: bounding box [box values]"
gds write hs_core.gds
puts "hs_core: wrote hs_core.gds"
quit -noprompt
