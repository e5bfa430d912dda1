# vigil_core layout: preamp, auxiliary pair and latch, drawn with the kit's device generators
#
# Devices sit in rows of units. Between two rows lies a channel of horizontal
# Metal3 tracks; every source, drain and gate reaches its net's track with a
# straight Metal2 stub, and a net that appears in more than one channel runs
# on a vertical Metal4 spine.
#
# The latch is drawn as its left half (the PREN side) and that half's mirror
# image about x = 0, with every net renamed by the mirror table; the clock
# buffer, the tail and the axis nets sit on the axis.

set out [expr {[info exists env(VIGIL_GDS)] ? $env(VIGIL_GDS) : "vigil_core.gds"}]

# devices: name, kind, total W, L, fingers, nets (drain gate source, or resistor top and bottom)
set devices {
    M1   n 40   0.5  8  {N1 SHP TAILP}
    M2   n 40   0.5  8  {N2 SHN TAILP}
    MC1  n 60   0.25 12 {PREN VCAS N1}
    MC2  n 60   0.25 12 {PREP VCAS N2}
    M3   n 20   0.5  4  {PREN DACP TAILA}
    M4   n 20   0.5  4  {PREP DACN TAILA}
    M13  n 10   0.5  2  {DACP PREP DACP}
    M14  n 10   0.5  2  {DACN PREN DACN}
    M5   n 50   1    20 {TAILP IB_PRE VSSA}
    M6   n 50   1    20 {TAILA IB_AUX VSSA}
    M7   n 2.5  1    1  {IB_PRE IB_PRE VSSA}
    M8   n 2.5  1    1  {IB_AUX IB_AUX VSSA}
    M9   n 2.5  1    1  {BLEED IB_PRE VSSA}
    M10  p 7.5  1    1  {BLEED BLEED VDDA}
    M11  p 37.5 1    5  {PREN BLEED VDDA}
    M12  p 37.5 1    5  {PREP BLEED VDDA}
    M15  n 6    0.25 1  {VCAS VCAS VR}
    M16  n 1    3    1  {VR VR VSSA}
    M17  p 7.5  1    1  {VCAS BLEED VDDA}
    MD1  n 80   5    8  {VSSA VCAS VSSA}
    MD2  n 40   5    4  {VSSA IB_PRE VSSA}
    MD3  n 40   5    4  {VSSA IB_AUX VSSA}
    R1   r 1    10.6 1  {VDDA PREN}
    R2   r 1    10.6 1  {VDDA PREP}
    REQ1 r 0.5  13.25 1 {EQM EQS}
    REQ2 r 0.5  13.25 1 {EQM VSSA}
    LM1  p 2    0.13 1  {CLKN CLK VDDA}
    LM2  n 1    0.13 1  {CLKN CLK VSSA}
    LM3  p 6    0.13 2  {CLKB CLKN VDDA}
    LM4  n 3    0.13 2  {CLKB CLKN VSSA}
    LM5  n 4    0.13 2  {TAILL CLKB VSSA}
    LM6  n 4    0.13 2  {DIP PREP TAILL}
    LM7  n 4    0.13 2  {DIN PREN TAILL}
    LM8  n 2    0.13 2  {XP XN DIP}
    LM9  n 2    0.13 2  {XN XP DIN}
    LM10 p 2    0.13 1  {XP XN VDDA}
    LM11 p 2    0.13 1  {XN XP VDDA}
    LM12 p 1    0.13 1  {XP CLKB VDDA}
    LM13 p 1    0.13 1  {XN CLKB VDDA}
    LM14 p 1    0.13 1  {DIP CLKB VDDA}
    LM15 p 1    0.13 1  {DIN CLKB VDDA}
    LM16 p 1    0.13 1  {SP XP VDDA}
    LM17 n 0.5  0.13 1  {SP XP VSSA}
    LM18 p 1    0.13 1  {SN XN VDDA}
    LM19 n 0.5  0.13 1  {SN XN VSSA}
    LM20 p 2    0.13 1  {NORP SP VDDA}
    LM21 p 2    0.13 1  {OUTN OUTP NORP}
    LM22 n 0.5  0.13 1  {OUTN SP VSSA}
    LM23 n 0.5  0.13 1  {OUTN OUTP VSSA}
    LM24 p 2    0.13 1  {NORN SN VDDA}
    LM25 p 2    0.13 1  {OUTP OUTN NORN}
    LM26 n 0.5  0.13 1  {OUTP SN VSSA}
    LM27 n 0.5  0.13 1  {OUTP OUTN VSSA}
    LM28 p 2    0.13 1  {EQX SP VDDA}
    LM29 p 2    0.13 1  {EQR SN EQX}
    LM30 p 2    0.13 1  {EQY SN VDDA}
    LM31 p 2    0.13 1  {EQR SP EQY}
    LM38 n 0.5  0.3  1  {EQN SP EQS}
    LM39 n 0.5  0.3  1  {EQN SN EQS}
    LM40 p 8    0.13 1  {PREN EQN PREP}
    LM41 p 0.5  0.3  1  {EQN VSSA EQR}
    DMA  n 20   0.5  4  {VSSA VSSA VSSA}
    DMC  n 30   0.25 6  {VSSA VSSA VSSA}
    DLI  n 4    0.13 2  {VSSA VSSA VSSA}
    DLX  n 2    0.13 2  {VSSA VSSA VSSA}
    DLP  p 2    0.13 2  {VDDA VDDA VDDA}
}

# rows, top to bottom: name, gate side, units (t is a substrate tie, - an
# empty slot), letters. In a latch row the units before | are the left half
# and those after it sit on the axis; the right half is the left one mirrored.
set rows {
    load   down {t S E L Q R t}               {S M17 E LM40 L M11 Q M10 R M12}
    res    down {C A B D}                     {C REQ1 A R1 B R2 D REQ2}
    aux    down {t d E A B B A F d t}         {d DMA E M13 A M3 B M4 F M14}
    casc   up   {t d A B B A A B B A d t}     {d DMC A MC1 B MC2}
    main   down {t d A B B A A B B A d t}     {d DMA A M1 B M2}
    tailp  down {t T M K T t}                 {T M5 M M7 K M9}
    taila  down {t U N U t}                   {U M6 N M8}
    vcas   down {t P t D t M B t D t Q t}     {P MD2 D MD1 M M15 B M16 Q MD3}
    input  up   {t d B | -}                   {d DLI B LM7}
    cross  down {t d B | K}                   {d DLX B LM9 K LM5}
    precharge up {t d F C B | K}              {d DLP F LM15 C LM13 B LM11 K LM41}
    logicp down {t F E I J G A | B}           {F LM29 E LM30 I LM24 J LM25 G LM18 A LM1 B LM3}
    logicn up   {t - E I J G A | B}           {E LM39 I LM26 J LM27 G LM19 A LM2 B LM4}
}

# nets of the latch's two halves
set mirror_nets {PREP PREN DIP DIN XP XN SP SN OUTP OUTN NORP NORN EQX EQY}

# channel tracks, top to bottom; a channel lies above each row and one below the last,
# and - is an empty slot.
# From the first latch channel on, a track of a half's net is drawn on the
# left and its mirror net's track on the right at the same height. A net
# marked * runs the full width: the two nets of a cross-coupled pair meet
# their gates in the other half on such tracks. The two tracks of such a pair
# lie at different heights, so each pair sits between tracks that are alike
# above and below (XP and XN between two CLKB tracks, the SR and equalizer
# pairs between supply tracks); a CLKB track on one side only set the latch's
# trip point 1.8 mV off.
set latch_channel 8
set channels {
    {VSSA PREN VSSA PREP VSSA BLEED VDDA VCAS}
    {EQN BLEED VDDA EQM}
    {EQS VSSA PREN VSSA PREP VSSA PREP VSSA PREN VSSA TAILA DACP DACN}
    {PREN VSSA DACP DACN VSSA PREP VSSA VCAS VSSA}
    {VSSA PREN VSSA PREP VSSA N1 N2 VSSA N2 N1 TAILP VSSA}
    {SHP SHN VSSA TAILP IB_PRE BLEED}
    {IB_PRE VSSA TAILA IB_AUX}
    {IB_AUX VSSA VCAS VR}
    {VCAS VR IB_PRE VSSA PREN VSSA IB_AUX}
    {VSSA DIN TAILL VSSA XN VSSA}
    {VSSA CLKB VSSA XP* VSSA XN* VSSA CLKB VDDA}
    {VDDA XN DIN EQN EQR CLKB CLKN VDDA EQX* VDDA EQY* VDDA SN NORN OUTP VDDA}
    {CLKN CLK XN SN VSSA OUTN* VSSA OUTP* VSSA VDDA}
    {CLKB CLKN SN OUTP EQN VSSA EQS}
}

# supply spines at both edges, inner to outer; supply tracks run the full width
set spine_power {VSSA VDDA}

# spines placed by hand: net, x, first and last channel. The preamp outputs
# run between supply shields. A latch spine gets its mirror image.
set spine_fixed {
    VSSA -3.6 {0 8}
    PREN -2.7 {0 8}
    VSSA -1.8 {0 8}
    VSSA  1.8 {0 8}
    PREP  2.7 {0 8}
    VSSA  3.6 {0 8}
    N1   -0.9 {4 4}
    N2    0.9 {4 4}
    EQN   0   {1 13}
    EQS -22.5 {2 13}
}
set spine_latch {
    CLKB -0.9 {10 13}
    XN   -1.8 {9 12}
    DIN  -2.7 {9 11}
    CLKN -3.6 {11 13}
    SN   -4.5 {11 13}
    OUTP -5.4 {11 13}
}
set aligned {casc main logicp logicn}
set pairs {PREP PREN PREN PREP N1 N2 N2 N1}
set ports {SHP SHN DACP DACN CLK OUTP OUTN IB_PRE IB_AUX VDDA VSSA}

# geometry, um
set unit_gap 0.5
set tap_width 0.3
set tap_margin 0.6
set track_pitch 0.6
set track_width 0.3
set channel_margin 0.7
set spine_pitch 0.9
set spine_width 0.3
set spine_margin 1.5

proc grid {value} { return [expr {round($value / 0.005) * 0.005}] }

proc paint_box {layer x1 y1 x2 y2} {
    set x1 [grid $x1]; set y1 [grid $y1]; set x2 [grid $x2]; set y2 [grid $y2]
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via_at {layer x y} {
    paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

load vigil_core -silent
box 0 0 0 0

# device table
foreach {name kind width length fingers nets} $devices {
    dict set device $name [dict create kind $kind w $width l $length ng $fingers nets $nets]
}

# mirror images: a half's net and its partner, and for each latch device the
# device with the same size whose nets are its own mirrored
set mirror_of {}
foreach {first second} $mirror_nets { dict set mirror_of $first $second; dict set mirror_of $second $first }
proc mirror_net {net} {
    global mirror_of
    return [expr {[dict exists $mirror_of $net] ? [dict get $mirror_of $net] : $net}]
}
proc mirror_device {name} {
    global device
    set info [dict get $device $name]
    lassign [lmap net [dict get $info nets] {mirror_net $net}] drain gate source
    dict for {other found} $device {
        if {[dict get $found kind] ne [dict get $info kind] || [dict get $found w] != [dict get $info w] ||
            [dict get $found l] != [dict get $info l] || [dict get $found ng] != [dict get $info ng]} continue
        if {[dict get $found nets] in [list [list $drain $gate $source] [list $source $gate $drain]]} { return $other }
    }
    error "device $name has no mirror image"
}

# draw every unit apart from the others, then move it into its row
set row_list {}
set counter 0
foreach {row side pattern letters} $rows {
    set entries {}
    set axis [lsearch $pattern "|"]
    foreach letter [expr {$axis < 0 ? $pattern : [lrange $pattern 0 [expr {$axis - 1}]]}] {
        lappend entries [expr {$letter in {t -} ? $letter : [dict get $letters $letter]}] 0
    }
    if {$axis >= 0} {
        set left $entries
        foreach letter [lrange $pattern [expr {$axis + 1}] end] {
            lappend entries [expr {$letter in {t -} ? $letter : [dict get $letters $letter]}] 0
        }
        for {set index [expr {[llength $left] - 2}]} {$index >= 0} {incr index -2} {
            set name [lindex $left $index]
            lappend entries [expr {$name in {t -} ? $name : [mirror_device $name]}] 1
        }
    }
    set row_kind ""
    set units {}
    foreach {name flip} $entries {
        if {$name eq "t"} { lappend units [dict create tap 1]; continue }
        if {$name eq "-"} { lappend units [dict create tap 0 blank 1 width 0.0 height 0.0]; continue }
        set count [llength [lsearch -all $entries $name]]
        set info [dict get $device $name]
        set kind [dict get $info kind]
        set cell u[incr counter]
        box [expr {$counter * 100}]um 1000um [expr {$counter * 100}]um 1000um
        if {$kind eq "r"} {
            magic::gencell sg13g2::rppd $cell w [dict get $info w] l [dict get $info l] guard 0 bar 0
            set row_kind r
        } else {
            set row_kind $kind
            set nf [expr {max(1, [dict get $info ng] / $count)}]
            set finger [expr {[dict get $info w] / double($nf * $count)}]
            set gates_top [expr {$side eq "up"}]
            magic::gencell sg13g2::sg13_lv_[expr {$kind eq "n" ? "nmos" : "pmos"}] $cell \
                w $finger l [dict get $info l] nf $nf m 1 guard 0 full_metal 1 conn_gates 1 viagate 0 \
                topc $gates_top botc [expr {!$gates_top}]
        }
        select cell $cell
        set bbox [box values]
        lappend units [dict create tap 0 blank 0 cell $cell name $name nf [expr {$kind eq "r" ? 0 : $nf}] flip $flip \
                           width [expr {[lindex $bbox 2] - [lindex $bbox 0]}] \
                           height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
    }
    # rppd bodies keep their EXTBlock apart
    set gap [expr {$row_kind eq "r" ? 1.5 : $unit_gap}]
    lappend row_list [dict create name $row side $side kind $row_kind units $units gap $gap]
}

# rows drawn as pairs share slot widths, so a gate above and a gate below at one x are one net
foreach {upper lower} $aligned {
    set first [lsearch -index 1 $row_list $upper]
    set second [lsearch -index 1 $row_list $lower]
    set top_units [dict get [lindex $row_list $first] units]
    set bottom_units [dict get [lindex $row_list $second] units]
    if {[llength $top_units] != [llength $bottom_units]} { error "rows $upper and $lower differ in units" }
    foreach index {first second} units {top_units bottom_units} {
        set new {}
        foreach unit [set $units] partner [expr {$units eq "top_units" ? $bottom_units : $top_units}] {
            if {![dict get $unit tap]} {
                dict set unit slot [expr {max([dict get $unit width], [dict get $partner width])}]
            }
            lappend new $unit
        }
        lset row_list [set $index] [dict replace [lindex $row_list [set $index]] units $new]
    }
}

proc slot {unit} {
    global tap_width tap_margin
    if {[dict get $unit tap]} { return [expr {$tap_width + 2 * $tap_margin}] }
    return [expr {[dict exists $unit slot] ? [dict get $unit slot] : [dict get $unit width]}]
}

# row extents, centred on x = 0
set left_edge 0
set right_edge 0
set row_sizes {}
foreach row $row_list {
    set gap [dict get $row gap]
    set width [expr {-$gap}]
    set height 1.0
    foreach unit [dict get $row units] {
        set width [expr {$width + $gap + [slot $unit]}]
        if {![dict get $unit tap]} { set height [expr {max($height, [dict get $unit height])}] }
    }
    set start [expr {-$width / 2.0}]
    lappend row_sizes [list $width $height $start]
    set left_edge [expr {min($left_edge, $start)}]
    set right_edge [expr {max($right_edge, $start + $width)}]
}

# vertical plan: channel 0 on top, then row 0, channel 1, ...
set y 0.0
set channel_y {}
set row_y {}
for {set index 0} {$index <= [llength $row_list]} {incr index} {
    set tracks [lindex $channels $index]
    set positions {}
    set y [expr {$y - $channel_margin}]
    foreach net $tracks {
        lappend positions [grid $y]
        set y [expr {$y - $track_pitch}]
    }
    set y [expr {$y + $track_pitch - $channel_margin}]
    lappend channel_y $positions
    if {$index < [llength $row_list]} {
        set height [lindex $row_sizes $index 1]
        lappend row_y [list $y [expr {$y - $height}]]
        set y [expr {$y - $height}]
    }
}
set bottom $y

# tracks of each channel: net, side (left, right or both) and slot
set tracks_of {}
for {set channel 0} {$channel < [llength $channels]} {incr channel} {
    set found {}
    set slot 0
    foreach name [lindex $channels $channel] {
        set net [string trimright $name *]
        if {$name eq "-"} {
        } elseif {$channel < $latch_channel || $net ne $name || ![dict exists $mirror_of $net]} {
            lappend found [list $net both $slot]
        } else {
            lappend found [list $net left $slot] [list [mirror_net $net] right $slot]
        }
        incr slot
    }
    dict set tracks_of $channel $found
}

# terminals: {channel x net stub-width stub-start}
set terminals {}
set row_index 0
foreach row $row_list {
    lassign [lindex $row_sizes $row_index] width height start
    lassign [lindex $row_y $row_index] top low
    set center_y [expr {($top + $low) / 2.0}]
    set up $row_index
    set down [expr {$row_index + 1}]
    if {[dict get $row side] eq "up"} {
        set gate_channel $up; set diffusion_channel $down
    } else {
        set gate_channel $down; set diffusion_channel $up
    }
    set x $start
    foreach unit [dict get $row units] {
        if {[dict get $unit tap]} {
            # substrate or well tie
            set tie_height [expr {max(1.0, $height - 0.6)}]
            set x1 [expr {$x + $tap_margin}]
            set x2 [expr {$x1 + $tap_width}]
            set y1 [expr {$center_y - $tie_height / 2.0}]
            set y2 [expr {$y1 + $tie_height}]
            set well [expr {[dict get $row kind] eq "p"}]
            paint_box [expr {$well ? "nsd" : "psd"}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
            paint_box [expr {$well ? "nsc" : "psc"}] $x1 $y1 $x2 $y2
            paint_box metal1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
            set tie_x [expr {($x1 + $x2) / 2.0}]
            paint_box via1 [expr {$tie_x - 0.1}] [expr {$y1 + 0.1}] [expr {$tie_x + 0.1}] [expr {$y2 - 0.1}]
            paint_box metal2 [expr {$tie_x - 0.1}] [expr {$y1 + 0.05}] [expr {$tie_x + 0.1}] [expr {$y2 - 0.05}]
            set net [expr {[dict get $row kind] eq "p" ? "VDDA" : "VSSA"}]
            set edge [expr {$diffusion_channel == $up ? $y1 + $tie_height - 0.3 : $y1 + 0.3}]
            lappend terminals [list $diffusion_channel $tie_x $net 0.2 $edge]
            set x [expr {$x + [slot $unit] + [dict get $row gap]}]
            continue
        }
        if {[dict get $unit blank]} {
            set x [expr {$x + [slot $unit] + [dict get $row gap]}]
            continue
        }
        set cell [dict get $unit cell]
        set info [dict get $device [dict get $unit name]]
        set unit_width [dict get $unit width]
        set unit_height [dict get $unit height]
        set y1 [expr {$center_y - $unit_height / 2.0}]
        set unit_x [expr {$x + [slot $unit] / 2.0}]
        select cell $cell
        move to [grid [expr {$unit_x - $unit_width / 2.0}]]um [grid $y1]um
        set unit_top [expr {$y1 + $unit_height}]
        lassign [dict get $info nets] drain gate source
        # a mirrored single finger has its drain on the other side
        if {[dict get $unit flip] && [dict get $unit nf] % 2} { lassign [list $source $drain] drain source }
        if {[dict get $info kind] eq "r"} {
            # resistor heads: top end to the channel above, bottom end below
            lappend terminals [list $up $unit_x $drain 0.3 [expr {$unit_top - 0.2}]]
            lappend terminals [list $down $unit_x $gate 0.3 [expr {$y1 + 0.2}]]
        } else {
            set nf [dict get $unit nf]
            set pitch [expr {[dict get $info l] + 0.38}]
            set diffusion_edge [expr {$diffusion_channel == $up ? $unit_top - 0.45 : $y1 + 0.45}]
            for {set contact 0} {$contact <= $nf} {incr contact} {
                set contact_x [expr {$unit_x + ($contact - $nf / 2.0) * $pitch}]
                set net [expr {$contact % 2 ? $source : $drain}]
                lappend terminals [list $diffusion_channel $contact_x $net 0.2 $diffusion_edge]
            }
            # The generator's Metal2 stripes end 0.15 um from a Metal2 gate strap, under
            # the Metal2 spacing, so the gate leaves its Metal1 strap and steps up to
            # Metal2 outside the device.
            set outward [expr {$gate_channel == $up ? 1 : -1}]
            set strap_y [expr {$gate_channel == $up ? $unit_top - 0.15 : $y1 + 0.15}]
            set via_y [expr {$strap_y + $outward * 0.45}]
            paint_box metal1 [expr {$unit_x - 0.15}] [expr {min($strap_y, $via_y + $outward * 0.15)}] \
                [expr {$unit_x + 0.15}] [expr {max($strap_y, $via_y + $outward * 0.15)}]
            via_at via1 $unit_x $via_y
            lappend terminals [list $gate_channel $unit_x $gate 0.3 [expr {$via_y - $outward * 0.15}]]
        }
        set x [expr {$x + [slot $unit] + [dict get $row gap]}]
    }
    if {[dict get $row kind] eq "p"} {
        paint_box nwell [expr {$start - 0.6}] [expr {$low - 0.2}] [expr {$start + $width + 0.6}] [expr {$top + 0.2}]
    }
    incr row_index
}

# stubs: each terminal runs to the nearest track of its net in its channel
set stubs {}
set landed {}
foreach terminal $terminals {
    lassign $terminal channel x net width start
    set positions [lindex $channel_y $channel]
    set order {}
    set index 0
    foreach track [dict get $tracks_of $channel] {
        lassign $track track_net side slot
        if {$track_net eq $net && ($side eq "both" || ($side eq "left") == ($x < 0))} { lappend order [list $slot $index] }
        incr index
    }
    if {![llength $order]} { error "net $net has no track in channel $channel at x=$x" }
    set order [lsort -integer -index 0 $order]
    set from_above [expr {$start > [lindex $positions 0]}]
    lassign [expr {$from_above ? [lindex $order 0] : [lindex $order end]}] slot pick
    set track_y [lindex $positions $slot]
    set end [expr {$from_above ? $track_y - 0.15 : $track_y + 0.15}]
    lappend stubs [list $x $width [expr {min($start, $end)}] [expr {max($start, $end)}] $net]
    paint_box metal2 [expr {$x - $width / 2.0}] [expr {min($start, $end)}] [expr {$x + $width / 2.0}] [expr {max($start, $end)}]
    dict lappend reach $channel,$pick $x
    # two stubs of one net that land close together share one via
    set shared 0
    foreach other [expr {[dict exists $landed $channel,$pick] ? [dict get $landed $channel,$pick] : {}}] {
        if {abs($other - $x) < 0.45} {
            paint_box metal2 [expr {min($other, $x) - 0.1}] [expr {$track_y - 0.15}] [expr {max($other, $x) + 0.1}] [expr {$track_y + 0.15}]
            set shared 1
        }
    }
    if {!$shared} {
        via_at via2 $x $track_y
        dict lappend landed $channel,$pick $x
    }
}

# two stubs of different nets must keep the Metal2 spacing
set clashes 0
for {set first 0} {$first < [llength $stubs]} {incr first} {
    lassign [lindex $stubs $first] x1 w1 low1 high1 net1
    for {set second [expr {$first + 1}]} {$second < [llength $stubs]} {incr second} {
        lassign [lindex $stubs $second] x2 w2 low2 high2 net2
        set near [expr {abs($x1 - $x2) < ($w1 + $w2) / 2.0 + 0.21 && $low1 < $high2 + 0.21 && $low2 < $high1 + 0.21}]
        if {$net1 eq $net2} {
            # close stubs of one net are joined, so no notch is left between them
            if {$near && $low1 < $high2 && $low2 < $high1} {
                paint_box metal2 [expr {min($x1, $x2)}] [expr {max($low1, $low2)}] [expr {max($x1, $x2)}] [expr {min($high1, $high2)}]
            }
            continue
        }
        if {$near} {
            puts stderr "stub clash: $net1 and $net2 near x=$x1 y=$low1..$high1"
            incr clashes
        }
    }
}
if {$clashes} { error "$clashes stub clashes" }

# spine columns: power at both edges, the listed nets where the table puts them,
# and every other net of several channels over the mean of its terminals
set spine_list {}
set index 0
foreach net $spine_power {
    foreach x [list [expr {$left_edge - $spine_margin - $index * $spine_pitch}] \
                    [expr {$right_edge + $spine_margin + $index * $spine_pitch}]] {
        lappend spine_list [list $net $x 0 [llength $channels]]
    }
    incr index
}
foreach {net x range} $spine_fixed {
    lappend spine_list [list $net $x {*}$range]
}
foreach {net x range} $spine_latch {
    lappend spine_list [list $net $x {*}$range] [list [mirror_net $net] [expr {-$x}] {*}$range]
}
set used_channels {}
set sum {}
foreach terminal $terminals {
    lassign $terminal channel x net
    dict set used_channels $net $channel 1
    dict lappend sum $net $x
}
# a net with two tracks in one channel needs a spine as well
dict for {net found} $used_channels {
    set count 0
    dict for {channel one} $found { incr count [llength [lsearch -all -index 0 [dict get $tracks_of $channel] $net]] }
    if {$count < 2 || $net in $spine_power} continue
    if {[lsearch -index 0 $spine_list $net] >= 0} continue
    if {[dict exists $mirror_of $net] || [tcl::mathfunc::min {*}[dict keys $found]] > $latch_channel} {
        error "latch net $net needs a spine in the table"
    }
    set first [tcl::mathfunc::min {*}[dict keys $found]]
    set last [tcl::mathfunc::max {*}[dict keys $found]]
    set xs [dict get $sum $net]
    set wanted [expr {round(([::tcl::mathop::+ {*}$xs] / [llength $xs]) / $spine_pitch) * $spine_pitch}]
    for {set step 0} {1} {incr step} {
        set x [expr {$wanted + (($step + 1) / 2) * ($step % 2 ? 1 : -1) * $spine_pitch}]
        set free 1
        foreach spine $spine_list {
            lassign $spine other_net other_x other_first other_last
            if {abs($other_x - $x) < $spine_pitch - 0.01 && $first <= $other_last && $other_first <= $last} { set free 0; break }
        }
        if {$free} break
    }
    lappend spine_list [list $net $x $first $last]
}

# tracks, with a via onto each spine of their net that reaches the channel
# (on their own side); the two nets of a preamp pair get tracks of the same extent
set spine_span {}
set extent {}
for {set pass 0} {$pass < 2} {incr pass} {
for {set channel 0} {$channel < [llength $channels]} {incr channel} {
    set positions [lindex $channel_y $channel]
    set pick 0
    foreach track [dict get $tracks_of $channel] {
        lassign $track net side slot
        set track_y [lindex $positions $slot]
        set xs [expr {[dict exists $reach $channel,$pick] ? [dict get $reach $channel,$pick] : {}}]
        incr pick
        if {$net in $spine_power} { lappend xs $left_edge $right_edge }
        set columns {}
        foreach spine $spine_list {
            lassign $spine spine_net x first last
            if {$spine_net eq $net && $first <= $channel && $channel <= $last &&
                ($side eq "both" || ($side eq "left") == ($x < 0))} { lappend columns $x }
        }
        # a preamp signal track meets its nearest spine only
        if {[llength $columns] > 1 && $net ni $spine_power && $channel < $latch_channel} {
            set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
            set columns [lindex [lsort -real -command [list apply {{m a b} {expr {abs($a - $m) < abs($b - $m) ? -1 : 1}}} $middle] $columns] 0]
        }
        set xs [concat $xs $columns]
        if {![llength $xs]} { error "track $net in channel $channel reaches nothing" }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {($side eq "left" && $x2 > -0.11) || ($side eq "right" && $x1 < 0.11)} {
            error "track $net in channel $channel crosses the axis"
        }
        set paired [expr {[dict exists $pairs $net] && $channel < $latch_channel}]
        if {$pass == 0} {
            foreach key [list $net,$channel [expr {$paired ? "[dict get $pairs $net],$channel" : "$net,$channel"}]] {
                set old [expr {[dict exists $extent $key] ? [dict get $extent $key] : [list $x1 $x2]}]
                dict set extent $key [list [expr {min($x1, [lindex $old 0])}] [expr {max($x2, [lindex $old 1])}]]
            }
            continue
        }
        if {$paired} { lassign [dict get $extent $net,$channel] x1 x2 }
        paint_box metal3 $x1 [expr {$track_y - $track_width / 2.0}] $x2 [expr {$track_y + $track_width / 2.0}]
        foreach column $columns {
            via_at via3 $column $track_y
            dict lappend spine_span $column,$net $track_y
        }
        if {$net in $ports && ![info exists labelled($net)]} {
            set labelled($net) 1
            set label_x [expr {($x1 + $x2) / 2.0}]
            box [grid $label_x]um [grid [expr {$track_y - 0.1}]]um [grid [expr {$label_x + 0.2}]]um [grid [expr {$track_y + 0.1}]]um
            label $net c metal3
            port make
        }
    }
}
}
dict for {key ys} $spine_span {
    set column [lindex [split $key ,] 0]
    if {[llength $ys] < 2} { error "spine of [lindex [split $key ,] 1] at x=$column meets one track" }
    paint_box metal4 [expr {$column - $spine_width / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$column + $spine_width / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

foreach net $ports {
    if {![info exists labelled($net)]} { error "port $net has no track" }
}

select top cell
puts "vigil_core: [box values] um"
gds write $out
quit -noprompt
