package require Tcl 8.6
package provide plot 1.0

namespace eval plot {
    variable font "DejaVu Sans"
    variable colours {#1f4e9c #c0392b #2e8b57 #d68910 #7d3c98 #17a589 #566573 #a04000}
}

# CHART
# A chart is a dict: its frame, its axes and the SVG items drawn so far. Ranges are
# {low high} in data units, and a log axis takes positive ranges only.
proc plot::chart {args} {
    set chart [dict create width 560 height 340 left 64 right 16 top 44 bottom 40 \
        xlog 0 ylog 0 title {} xlabel {} ylabel {} items {} legend {}]
    foreach {option value} $args {
        set key [string range $option 1 end]
        if {![dict exists $chart $key] && $key ni {xrange yrange}} { error "plot: unknown option $option" }
        dict set chart $key $value
    }
    foreach axis {x y} {
        if {![dict exists $chart ${axis}range]} { error "plot: no -${axis}range" }
        lassign [dict get $chart ${axis}range] low high
        if {![string is double -strict $low] || ![string is double -strict $high] || $high <= $low} {
            error "plot: ${axis} range '$low $high' is no rising pair"
        }
        if {[dict get $chart ${axis}log] && $low <= 0} { error "plot: log ${axis} axis starts at $low" }
    }
    return $chart
}

# DATA TO PIXELS
proc plot::fraction {chart axis value} {
    lassign [dict get $chart ${axis}range] low high
    if {[dict get $chart ${axis}log]} {
        if {$value <= 0} { return -1.0 }
        return [expr {log(double($value) / $low) / log(double($high) / $low)}]
    }
    return [expr {double($value - $low) / ($high - $low)}]
}

proc plot::pixel {chart x y} {
    dict with chart {
        set plotwidth [expr {$width - $left - $right}]
        set plotheight [expr {$height - $top - $bottom}]
    }
    set fx [expr {min(max([plot::fraction $chart x $x], 0.0), 1.0)}]
    set fy [expr {min(max([plot::fraction $chart y $y], 0.0), 1.0)}]
    return [list [format %.1f [expr {[dict get $chart left] + $fx * $plotwidth}]] \
        [format %.1f [expr {[dict get $chart top] + (1.0 - $fy) * $plotheight}]]]
}

proc plot::escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

proc plot::text {x y text {anchor start} {size 12}} {
    return [format {<text x="%s" y="%s" text-anchor="%s" font-family="%s" font-size="%d" fill="#000000">%s</text>} \
        $x $y $anchor $plot::font $size [plot::escape $text]]
}

# ITEMS
# points: list of {x y}. A curve is cut where it leaves the y range, and drawn in
# pieces.
proc plot::curve {chartvar points colour {dash {}} {width 1.6}} {
    upvar 1 $chartvar chart
    lassign [dict get $chart yrange] low high
    set style [expr {$dash eq {} ? {} : " stroke-dasharray=\"$dash\""}]
    set pieces {}
    set piece {}
    set previous {}
    foreach point $points {
        lassign $point x y
        set inside [expr {$y >= $low && $y <= $high}]
        if {$previous ne {}} {
            lassign $previous px py pinside
            if {$inside != $pinside} {
                set edge [expr {($inside ? $py : $y) < $low ? $low : $high}]
                set cx [plot::crossing $chart $px $py $x $y $edge]
                lappend piece [list $cx $edge]
                if {!$inside} {
                    lappend pieces $piece
                    set piece {}
                }
            }
        }
        if {$inside} { lappend piece [list $x $y] }
        set previous [list $x $y $inside]
    }
    lappend pieces $piece
    foreach piece $pieces {
        if {[llength $piece] < 2} continue
        set coordinates {}
        foreach point $piece { lappend coordinates [join [plot::pixel $chart {*}$point] ,] }
        dict lappend chart items [format {<polyline points="%s" fill="none" stroke="%s" stroke-opacity="1" stroke-width="%s"%s/>} \
            [join $coordinates " "] $colour $width $style]
    }
}

# x where the segment from (x1, y1) to (x2, y2) meets y = edge, on the chart's scales
proc plot::crossing {chart x1 y1 x2 y2 edge} {
    set f1 [plot::fraction $chart y $y1]
    set f2 [plot::fraction $chart y $y2]
    set share [expr {($f1 == $f2) ? 0.0 : ([plot::fraction $chart y $edge] - $f1) / ($f2 - $f1)}]
    if {[dict get $chart xlog]} { return [expr {$x1 * ($x2 / $x1) ** $share}] }
    return [expr {$x1 + ($x2 - $x1) * $share}]
}

proc plot::markers {chartvar points colour {radius 3}} {
    upvar 1 $chartvar chart
    foreach point $points {
        lassign [plot::pixel $chart {*}$point] x y
        dict lappend chart items [format {<circle cx="%s" cy="%s" r="%s" fill="%s" stroke="none"/>} $x $y $radius $colour]
    }
}

# A dashed reference line across the chart at value on axis x or y.
proc plot::level {chartvar axis value colour {label {}}} {
    upvar 1 $chartvar chart
    lassign [dict get $chart xrange] xlow xhigh
    lassign [dict get $chart yrange] ylow yhigh
    if {$axis eq "y"} {
        lassign [plot::pixel $chart $xlow $value] x1 y1
        lassign [plot::pixel $chart $xhigh $value] x2 y2
        set tx [expr {$x1 + 4}]
        set ty [expr {$y1 - 4}]
        set anchor start
    } else {
        lassign [plot::pixel $chart $value $ylow] x1 y1
        lassign [plot::pixel $chart $value $yhigh] x2 y2
        set tx [expr {$x1 + 4}]
        set ty [expr {$y2 + 14}]
        set anchor start
    }
    dict lappend chart items [format {<line x1="%s" y1="%s" x2="%s" y2="%s" stroke="%s" stroke-opacity="1" stroke-width="1.2" stroke-dasharray="6,4"/>} \
        $x1 $y1 $x2 $y2 $colour]
    if {$label ne {}} { dict lappend chart items [plot::text $tx $ty $label $anchor 11] }
}

# entries: list of {label colour line|dash|marker}. place is left or right inside
# the frame, or outside to its right, in the chart's right margin.
proc plot::legend {chartvar entries {place right}} {
    upvar 1 $chartvar chart
    dict set chart legend [list $entries $place]
}

# TICKS
proc plot::ticks {chart axis} {
    lassign [dict get $chart ${axis}range] low high
    set ticks {}
    if {[dict get $chart ${axis}log]} {
        set span [expr {log10(double($high) / $low)}]
        set marks [expr {$span <= 1.3 ? {1 2 3 5} : ($span <= 2.5 ? {1 2 5} : {1})}]
        for {set decade [expr {int(floor(log10($low)))}]} {$decade <= int(ceil(log10($high)))} {incr decade} {
            for {set k 1} {$k <= 9} {incr k} {
                set value [expr {$k * 10.0 ** $decade}]
                if {$value < $low * 0.9999 || $value > $high * 1.0001} continue
                lappend ticks [list $value [expr {$k in $marks}]]
            }
        }
        return $ticks
    }
    set raw [expr {($high - $low) / 6.0}]
    set magnitude [expr {10.0 ** floor(log10($raw))}]
    foreach multiple {1 2 2.5 5 10} {
        set step [expr {$multiple * $magnitude}]
        if {$step >= $raw} break
    }
    for {set value [expr {ceil($low / $step - 1e-9) * $step}]} {$value <= $high + 1e-9 * $step} {set value [expr {$value + $step}]} {
        lappend ticks [list $value 1]
    }
    return $ticks
}

proc plot::label {value} {
    if {$value != 0 && (abs($value) >= 1e5 || abs($value) < 1e-3)} { return [format %g $value] }
    set text [format %.3f $value]
    set text [string trimright [string trimright $text 0] .]
    return [expr {$text eq "-0" ? 0 : $text}]
}

# SVG
# ImageMagick's own SVG renderer starts with a stroke opacity of zero and does not
# pass an opacity down from a group, so every stroked item sets it to one.
proc plot::svg {chart} {
    dict with chart {
        set x0 $left
        set y0 $top
        set x1 [expr {$width - $right}]
        set y1 [expr {$height - $bottom}]
    }
    set lines {}
    lappend lines [format {<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" viewBox="0 0 %d %d">} \
        $width $height $width $height]
    lappend lines [format {<rect x="0" y="0" width="%d" height="%d" fill="#ffffff" stroke="none"/>} $width $height]

    # GRID AND TICK LABELS
    foreach tick [plot::ticks $chart x] {
        lassign $tick value labelled
        lassign [plot::pixel $chart $value [lindex [dict get $chart yrange] 0]] x
        lappend lines [format {<line x1="%s" y1="%s" x2="%s" y2="%s" stroke="%s" stroke-opacity="1" stroke-width="1"/>} \
            $x $y0 $x $y1 [expr {$labelled ? "#c8c8c8" : "#ececec"}]]
        if {$labelled} { lappend lines [plot::text $x [expr {$y1 + 16}] [plot::label $value] middle 11] }
    }
    foreach tick [plot::ticks $chart y] {
        lassign $tick value labelled
        lassign [plot::pixel $chart [lindex [dict get $chart xrange] 0] $value] - y
        lappend lines [format {<line x1="%s" y1="%s" x2="%s" y2="%s" stroke="%s" stroke-opacity="1" stroke-width="1"/>} \
            $x0 $y $x1 $y [expr {$labelled ? "#c8c8c8" : "#ececec"}]]
        if {$labelled} { lappend lines [plot::text [expr {$x0 - 6}] [expr {$y + 4}] [plot::label $value] end 11] }
    }
    lappend lines [format {<rect x="%s" y="%s" width="%s" height="%s" fill="none" stroke="#000000" stroke-opacity="1" stroke-width="1"/>} \
        $x0 $y0 [expr {$x1 - $x0}] [expr {$y1 - $y0}]]

    # TITLES
    # The y label is set level above the axis, because ImageMagick turns rotated text the
    # wrong way.
    set middle [expr {($x0 + $x1) / 2.0}]
    lappend lines [plot::text $middle 17 [dict get $chart title] middle 13]
    lappend lines [plot::text $middle [expr {[dict get $chart height] - 8}] [dict get $chart xlabel] middle 12]
    lappend lines [plot::text 8 [expr {$y0 - 8}] [dict get $chart ylabel] start 12]

    lappend lines {*}[dict get $chart items]

    # LEGEND
    lassign [dict get $chart legend] entries place
    if {[llength $entries]} {
        set boxwidth 0
        foreach entry $entries { set boxwidth [expr {max($boxwidth, 7 * [string length [lindex $entry 0]])}] }
        set boxwidth [expr {$boxwidth + 40}]
        set boxheight [expr {16 * [llength $entries] + 8}]
        switch -- $place {
            left { set bx [expr {$x0 + 8}] }
            outside { set bx [expr {$x1 + 10}] }
            default { set bx [expr {$x1 - 8 - $boxwidth}] }
        }
        set by [expr {$place eq "outside" ? $y0 : $y0 + 8}]
        lappend lines [format {<rect x="%s" y="%s" width="%s" height="%s" fill="#ffffff" stroke="#999999" stroke-opacity="1" stroke-width="1"/>} \
            $bx $by $boxwidth $boxheight]
        set row 0
        foreach entry $entries {
            lassign $entry label colour kind
            set ly [expr {$by + 16 * $row + 16}]
            if {$kind eq "marker"} {
                lappend lines [format {<circle cx="%s" cy="%s" r="3" fill="%s" stroke="none"/>} [expr {$bx + 17}] [expr {$ly - 4}] $colour]
            } else {
                set dash [expr {$kind eq "dash" ? { stroke-dasharray="6,4"} : {}}]
                lappend lines [format {<line x1="%s" y1="%s" x2="%s" y2="%s" stroke="%s" stroke-opacity="1" stroke-width="2"%s/>} \
                    [expr {$bx + 6}] [expr {$ly - 4}] [expr {$bx + 28}] [expr {$ly - 4}] $colour $dash]
            }
            lappend lines [plot::text [expr {$bx + 34}] $ly $label start 11]
            incr row
        }
    }

    lappend lines </svg>
    return [join $lines \n]\n
}

# SVG AND PNG
# Writes stem.svg and stem.png, and fails on a PNG that ImageMagick did not write.
proc plot::save {chart stem} {
    set file [open $stem.svg w]
    puts -nonewline $file [plot::svg $chart]
    close $file
    file delete $stem.png
    if {[catch {exec magick $stem.svg -strip -colors 64 PNG8:$stem.png 2>@1} message]} {
        error "plot: magick failed on $stem.svg: $message"
    }
    if {![file exists $stem.png] || [file size $stem.png] == 0} { error "plot: magick wrote no $stem.png" }
    return $stem.png
}
