source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root design arrays arrays.tcl]
source [file join $root lib sbcs.tcl]

# UNIT COUNTS

test floorplan-device-series-1 {a 40 um device in four series units} -body {
    set device [floorplan::device n 1 40 -series 4]
    list [dict get $device units] [dict get $device unit_length]
} -result {4 10000}

test floorplan-device-parallel-1 {a 12 um wide device in two parallel units} -body {
    set device [floorplan::device p 12 2 -parallel 2]
    list [dict get $device units] [dict get $device unit_width] [dict get $device unit_length]
} -result {2 6000 2000}

test floorplan-device-grid-1 {units that fall off the grid are refused} -body {
    refusal {floorplan::device n 1 10.005 -series 2}
} -result {{OMERIS FLOORPLAN} {L 10.005 um does not split into 2 units on the 5 nm grid}}

test floorplan-series-stack-1 {a stack takes an even count of units at most 10 um long} -body {
    lmap length {20 20.005 25 40 40.005} {floorplan::series $length stack}
} -result {2 4 4 4 6}

test floorplan-series-stack-2 {a short stack still splits into two columns} -body {
    floorplan::series 3 stack
} -result 2

test floorplan-series-long-1 {one long device is one unit} -body {
    floorplan::series 8 long
} -result 1

test floorplan-series-scheme-1 {an unknown stacking scheme is refused} -body {
    refusal {floorplan::series 8 folded}
} -result {{OMERIS FLOORPLAN} {unknown stacking scheme 'folded', expected long or stack}}

# MODEL RANGE

test floorplan-range-length-1 {a unit just above 10 um long is refused} -body {
    refusal {floorplan::device n 1 10.005}
} -result {{OMERIS FLOORPLAN} {unit L 10.005 um is above the hv model's 10 um, use more series units}}

test floorplan-range-length-2 {a unit of exactly 10 um is accepted} -body {
    dict get [floorplan::device n 1 10] unit_length
} -result 10000

test floorplan-range-length-3 {a long device as one unit is refused, as two it is accepted} -body {
    list [lindex [refusal {floorplan::device p 2 12}] 0] \
        [dict get [floorplan::device p 2 12 -series 2] unit_length]
} -result {{OMERIS FLOORPLAN} 6000}

test floorplan-range-width-1 {a unit just below 0.3 um wide is refused} -body {
    refusal {floorplan::device n 0.295 1}
} -result {{OMERIS FLOORPLAN} {unit W 0.295 um is below the hv model's 0.3 um}}

test floorplan-range-width-2 {a unit of exactly 0.3 um is accepted} -body {
    dict get [floorplan::device n 0.3 1] unit_width
} -result 300

test floorplan-range-width-3 {parallel units below 0.3 um are refused} -body {
    refusal {floorplan::device n 0.5 1 -parallel 2}
} -result {{OMERIS FLOORPLAN} {unit W 0.25 um is below the hv model's 0.3 um}}

test floorplan-range-width-4 {a unit just above 10 um wide is refused} -body {
    refusal {floorplan::device p 10.005 1}
} -result {{OMERIS FLOORPLAN} {unit W 10.005 um is above the hv model's 10 um, use more parallel units}}

test floorplan-range-short-1 {the shortest units differ between nMOS and pMOS} -body {
    list [lindex [refusal {floorplan::device n 1 0.445}] 0] \
        [dict get [floorplan::device n 1 0.45] unit_length] \
        [lindex [refusal {floorplan::device p 1 0.395}] 0] \
        [dict get [floorplan::device p 1 0.4] unit_length]
} -result {{OMERIS FLOORPLAN} 450 {OMERIS FLOORPLAN} 400}

# GARBLED ARGUMENTS

test floorplan-garbled-1 {a length with a unit suffix is refused} -body {
    refusal {floorplan::device n 1u 10}
} -result {{OMERIS FLOORPLAN} {W '1u' is not a length in um}}

test floorplan-garbled-2 {lengths that are not plain decimals are refused} -body {
    lmap value {abc "" -1 1e1 nan inf 0x10 {1 2}} {
        lindex [refusal [list floorplan::device n 1 $value]] 1
    }
} -result [lmap value {abc "" -1 1e1 nan inf 0x10 {1 2}} {string cat "L '$value' is not a length in um"}]

test floorplan-garbled-3 {a zero length is refused} -body {
    refusal {floorplan::device n 0 1}
} -result {{OMERIS FLOORPLAN} {W 0 um is not above zero}}

test floorplan-garbled-4 {a length off the 5 nm grid is refused} -body {
    refusal {floorplan::device n 1.0001 1}
} -result {{OMERIS FLOORPLAN} {W 1.0001 um is not on the 5 nm grid}}

test floorplan-garbled-5 {a device type other than n or p is refused} -body {
    refusal {floorplan::device nokit 1 1}
} -result {{OMERIS FLOORPLAN} {unknown device type 'nokit', expected n or p}}

test floorplan-garbled-6 {counts that are not positive whole numbers are refused} -body {
    lmap value {0 -2 two 1.5 ""} {
        lindex [refusal [list floorplan::device n 1 10 -series $value]] 1
    }
} -result [lmap value {0 -2 two 1.5 ""} {string cat "series count '$value' is not a positive whole number"}]

test floorplan-garbled-7 {an unknown option or a lone option is refused} -body {
    list [lindex [refusal {floorplan::device n 1 10 -stack 2}] 1] \
        [lindex [refusal {floorplan::device n 1 10 -series}] 1]
} -result {{unknown option '-stack', expected -series or -parallel} {options come in pairs, got '-series'}}

# FOOTPRINTS

# Unit by hand: 0.18 end cap + W + 0.47 gate head wide, 2 x 0.34 + L high.
test floorplan-footprint-unit-1 {a 1 um by 10 um unit} -body {
    floorplan::unit_footprint 1000 10000
} -result {1650 10680}

test floorplan-footprint-unit-2 {the footprint follows W and L separately} -body {
    list [floorplan::unit_footprint 2000 10000] [floorplan::unit_footprint 1000 5000]
} -result {{2650 10680} {1650 5680}}

test floorplan-strip-span-1 {strips of 0.35 um or more keep the inset} -body {
    list [floorplan::strip_span 390] [floorplan::strip_span 1000]
} -result {{20 370} {20 980}}

test floorplan-strip-span-2 {shorter strips reach out to 0.35 um on both sides} -body {
    lmap w {385 300 305} {
        lassign [floorplan::strip_span $w] left right
        list $left $right [expr {$right - $left}]
    }
} -result {{15 365 350} {-25 325 350} {-25 325 350}}

test floorplan-gate-centre-1 {an odd number of grid steps keeps the gate contact on the grid} -body {
    list [floorplan::gate_centre 455] [floorplan::gate_centre 460]
} -result {565 570}

# Stack by hand: two 1 um columns 0.64 apart and rows of 10.68 um with
# 0.4 um straps. Dummy rows sit 0.6 um below and 1.1 um above, then come
# 0.6 um to the ring, a 0.3 um ring and 0.28 um of thick oxide around it.
test floorplan-footprint-stack-1 {the four-unit nMOS stack} -body {
    set plan [floorplan::stack_array nmos_stack [floorplan::device n 1 40 -series 4]]
    list [dict get $plan bbox] [dict get $plan footprint] [floorplan::area_um2 $plan]
} -result {{-1080 -12180 3720 34440} {-1360 -12460 4000 34720} 252.8848}

test floorplan-footprint-stack-2 {the stack grows by one row pitch per two units} -body {
    set four [floorplan::stack_array a [floorplan::device n 1 40 -series 4]]
    set six [floorplan::stack_array b [floorplan::device n 1 60 -series 6]]
    expr {[lindex [dict get $six bbox] 3] - [lindex [dict get $four bbox] 3]}
} -result 11080

test floorplan-footprint-pair-1 {the interdigitated pMOS pair} -body {
    set plan [floorplan::pair_array pmos_pair [floorplan::device p 2 10 -series 2]]
    list [dict get $plan bbox] [floorplan::area_um2 $plan]
} -result {{-2390 -1920 18030 8800} 218.9024}

# ARRAY CONTENTS

proc cells_of {plan prefix} {
    llength [lsearch -all -glob [lmap instance [dict get $plan instances] {lindex $instance 0}] $prefix*]
}

test floorplan-stack-contents-1 {units, straps, dummies and ring segments of the stack} -body {
    set plan [floorplan::stack_array nmos_stack [floorplan::device n 1 40 -series 4]]
    list [cells_of $plan hvn_unit] [cells_of $plan stack_strap] [cells_of $plan dummy_end] \
        [cells_of $plan guard_segment_p] [dict get $plan ports]
} -result {4 2 4 4 {D G S VSS}}

test floorplan-stack-contents-2 {units alternate between the columns in series order} -body {
    dict get [floorplan::stack_array nmos_stack [floorplan::device n 1 60 -series 6]] units
} -result {{0 0} {0 11080} {0 22160} {1640 22160} {1640 11080} {1640 0}}

test floorplan-pair-contents-1 {units, dummies and ring segments of the pair} -body {
    set plan [floorplan::pair_array pmos_pair [floorplan::device p 2 10 -series 2]]
    list [cells_of $plan hvp_unit] [cells_of $plan dummy_end] [cells_of $plan guard_segment_n] \
        [dict get $plan ports]
} -result {4 2 4 {DA DB G VDD}}

test floorplan-stack-refusal-1 {a stack refuses an odd series count and a pMOS} -body {
    list [lindex [refusal {floorplan::stack_array a [floorplan::device n 1 30 -series 3]}] 0] \
        [lindex [refusal {floorplan::stack_array a [floorplan::device p 1 20 -series 2]}] 0]
} -result {{OMERIS FLOORPLAN} {OMERIS FLOORPLAN}}

test floorplan-pair-refusal-1 {a pair refuses other than two series units} -body {
    lindex [refusal {floorplan::pair_array a [floorplan::device p 1 20 -series 4]}] 1
} -result {a pair array takes one pMOS of two series units per side, got p, 4 in series, 1 in parallel}

test floorplan-leaf-names-1 {leaf cells are named by type and size} -body {
    list [floorplan::unit_name n 1000 10000] [floorplan::dummy_name p 2000 5000 1150] \
        [floorplan::strap_name 300] [floorplan::guard_name p 4800 300]
} -result {hvn_unit_w1p000_l10p000 dummy_end_p_w2p000_l5p000_r1p150 stack_strap_w0p300 guard_segment_p_4p800x0p300}

# OWN CHECKS

test floorplan-grid-1 {edges on the 5 nm grid pass and an edge 1 nm off fails} -body {
    list [floorplan::on_grid m1 {0 -5 1000 2345}] \
        [lindex [refusal {floorplan::on_grid m1 {0 0 1001 500}}] 1] \
        [lindex [refusal {floorplan::on_grid m1 {0 -1 1000 500}}] 1]
} -result {{0 -5 1000 2345} {m1 edge at 1001 nm is off the 5 nm grid} {m1 edge at -1 nm is off the 5 nm grid}}

test floorplan-grid-2 {an edge that is not a whole number fails} -body {
    lmap value {1.5 abc {} 1e3} {lindex [refusal [list floorplan::on_grid poly [list 0 $value]]] 1}
} -result {{poly edge '1.5' is not a whole number of nm} {poly edge 'abc' is not a whole number of nm} {poly edge '' is not a whole number of nm} {poly edge '1e3' is not a whole number of nm}}

test floorplan-outline-1 {a drawn box equal to the floorplan passes} -body {
    floorplan::check_outline a {-1080 -11980 3720 34220} {-1080 -11980 3720 34220}
} -result {}

test floorplan-outline-2 {each edge 5 nm off either way fails} -body {
    set planned {-1080 -11980 3720 34220}
    set messages {}
    foreach index {0 1 2 3} {
        foreach step {-5 5} {
            set drawn [lreplace $planned $index $index [expr {[lindex $planned $index] + $step}]]
            lappend messages [lindex [refusal [list floorplan::check_outline a $drawn $planned]] 1]
        }
    }
    set messages
} -result {{a: drawn left edge at -1085 nm, the floorplan has -1080 nm} {a: drawn left edge at -1075 nm, the floorplan has -1080 nm} {a: drawn bottom edge at -11985 nm, the floorplan has -11980 nm} {a: drawn bottom edge at -11975 nm, the floorplan has -11980 nm} {a: drawn right edge at 3715 nm, the floorplan has 3720 nm} {a: drawn right edge at 3725 nm, the floorplan has 3720 nm} {a: drawn top edge at 34215 nm, the floorplan has 34220 nm} {a: drawn top edge at 34225 nm, the floorplan has 34220 nm}}

set garbled_boxes [list {} {0 0 10} {0 0 10 x} {0 0 10 10 10} "0 0 \{10 10"]

test floorplan-outline-3 {a missing or garbled drawn box fails} -body {
    lmap drawn $garbled_boxes {
        lindex [refusal [list floorplan::check_outline a $drawn {0 0 10 10}]] 1
    }
} -result [lmap drawn $garbled_boxes {string cat "a: drawn box '$drawn' is not four edges"}]

test floorplan-pins-1 {pins in port order pass, swapped or missing pins fail} -body {
    list [floorplan::check_pins a {D G S VSS} {D G S VSS}] \
        [lindex [refusal {floorplan::check_pins a {G D S VSS} {D G S VSS}}] 1] \
        [lindex [refusal {floorplan::check_pins a {D G S} {D G S VSS}}] 1]
} -result {{} {a: pins 'G D S VSS' differ from ports 'D G S VSS'} {a: pins 'D G S' differ from ports 'D G S VSS'}}

# BLOCK ARRAYS

proc test_element {form columns rows w l} {
    dict create device D type n unit_width $w unit_length $l form $form columns $columns rows $rows \
        nets {source S drain D gate G}
}

# By hand: two facing 2 um by 5 um units are 2 x 0.18 + 2 x 2 + 0.64 = 5.0
# um wide and 0.68 + 5 = 5.68 um high. A source line below and a drain line
# above add 0.5 um each, and the ring adds 0.6 + 0.3 + 0.28 um on every
# side, so the footprint is 7.36 um by 9.04 um.
test floorplan-block-array-1 {the footprint of one element, beside a hand calculation} -body {
    set plan [block::array check n VSS [list [list [test_element parallel 2 1 2000 5000]]] 0]
    lassign [dict get $plan footprint] x0 y0 x1 y1
    list [expr {$x1 - $x0}] [expr {$y1 - $y0}] [floorplan::area_um2 $plan]
} -result {7360 9040 66.5344}

# By hand: a second tier starts 0.5 + 0.6 + 0.3 + 0.6 + 0.5 = 2.5 um above
# the first one's top and 0.6 um further right, so the ring's top and
# bottom are 7.4 um across and the rung between the tiers is 6.8 um.
test floorplan-block-array-2 {a second tier adds its height, the gap and one rung} -body {
    set element [test_element parallel 2 1 2000 5000]
    set one [block::array one n VSS [list [list $element]] 0]
    set two [block::array two n VSS [list [list $element] [list $element]] 0]
    lassign [dict get $one footprint] - a0 - a1
    lassign [dict get $two footprint] - b0 - b1
    set rungs [llength [lsearch -all -index 0 [dict get $two instances] guard_segment_p_6p800x0p300]]
    set edges [llength [lsearch -all -index 0 [dict get $two instances] guard_segment_p_7p400x0p300]]
    list [expr {($b1 - $b0) - ($a1 - $a0)}] $rungs $edges
} -result {8180 1 2}

# By hand: the pMOS ring stands 1.0 um off and the well 0.62 um outside
# it, so the element's 5.0 um by 6.68 um grow by 2 x 1.92 um each way.
test floorplan-block-array-3 {a pMOS array carries its well in the footprint} -body {
    set element [dict replace [test_element parallel 2 1 2000 5000] type p]
    set plan [block::array check p VDD [list [list $element]] 0]
    lassign [dict get $plan footprint] x0 y0 x1 y1
    list [expr {$x1 - $x0}] [expr {$y1 - $y0}]
} -result {8840 10520}

test floorplan-block-array-4 {an element of the wrong type for its array is refused} -body {
    lindex [refusal {block::array check p VDD [list [list [test_element parallel 2 1 2000 5000]]] 0}] 1
} -result {check: D is of type n in an array of type p}

test floorplan-block-columns-1 {M1 of an odd series count does not split into two equal columns} -body {
    list [lindex [refusal {block::two_columns M1 [floorplan::device n 1.5 83.385 -series 9]}] 1] \
        [lindex [refusal {block::two_columns M2 [floorplan::device n 3 20 -series 2 -parallel 2]}] 1] \
        [lindex [refusal {block::two_columns M1 [floorplan::device n 1.5 83.35 -series 10]}] 0]
} -result {{M1 is 1 in parallel by 9 in series, which does not split into two equal columns} {M2 is 2 in parallel by 2 in series, which does not split into two equal columns} accepted}

test floorplan-block-elements-1 {a device becomes folded, paired or single elements} -body {
    lmap shape [list [floorplan::device n 1 40 -series 4] [floorplan::device n 6 20 -series 2 -parallel 3] \
            [floorplan::device n 2 30 -series 3]] {
        lmap element [block::elements D $shape {source S drain D gate G}] {
            list [dict get $element form] [dict get $element columns] [dict get $element rows]
        }
    }
} -result {{{folded 2 2}} {{parallel 2 2} {parallel 1 2}} {{parallel 1 3}}}

test floorplan-block-interleave-1 {three devices of unequal counts interleave forward and back} -body {
    list [block::interleave {{a1 a2 a3} {b1 b2 b3} {c1}}] [block::interleave {{c1} {a1 a2 a3} {b1 b2 b3}}]
} -result {{a1 b1 c1 b2 a2 a3 b3} {c1 a1 b1 b2 a2 a3 b3}}

# ROUTING

test floorplan-block-allocate-1 {columns keep a track apart, packed from the left in both orders} -body {
    set first {{A 0 2000 100 5000} {B 0 600 200 5000}}
    list [block::allocate $first] [block::allocate [lreverse $first]]
} -result {{{B 0 200 5000} {A 600 100 5000}} {{B 0 200 5000} {A 600 100 5000}}}

test floorplan-block-allocate-2 {columns whose lengths do not meet share an x} -body {
    block::allocate {{A 0 0 100 5000} {B 0 0 9000 6000}}
} -result {{A 0 100 5000} {B 0 9000 6000}}

test floorplan-block-allocate-3 {two ports with room for one column are refused} -body {
    lindex [refusal {block::allocate {{A 0 590 100 5000} {B 0 590 200 5000}}}] 1
} -result {no free Metal2 column for the B port between 0 and 590 nm at 200 nm}

test floorplan-block-allocate-4 {a span just a track wide takes two columns} -body {
    block::allocate {{A 0 600 100 5000} {B 0 600 200 5000}}
} -result {{A 0 100 5000} {B 600 200 5000}}

# TILER REFUSALS

proc sizing_with {variant device changes} {
    set loaded [sbcs::load_sizing [file join $::root design sbcs sizing.tcl]]
    dict set loaded devices $variant $device [dict merge [dict get $loaded devices $variant $device] $changes]
    return $loaded
}

test floorplan-tiler-m3-1 {the tiler refuses a finger M3 of one finger and a stack M3 of one unit} -body {
    list [lindex [refusal {sbcs::layout_plan [sizing_with finger M3 {parallel 1 w_um 4.85}] finger}] 1] \
        [lindex [refusal {sbcs::layout_plan [sizing_with stack M3 {series 1 l_um 6.7}] stack}] 1]
} -result {{layout of variant finger: M3 of the finger variant is 1 in parallel by 1 in series, it needs two or more fingers at one L} {layout of variant stack: M3 of the stack variant has 1 series unit, it needs two or more}}

test floorplan-tiler-m1-1 {the tiler refuses an M1 that does not split into two equal columns} -body {
    lindex [refusal {sbcs::layout_plan [sizing_with finger M1 {series 17 l_um 157.505}] finger}] 1
} -result {M1 is 1 in parallel by 17 in series, which does not split into two equal columns}

# LAYOUT PICTURE

set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]

test floorplan-picture-1 {the layout picture of an array is drawn, and a missing file, cell or empty cell is refused} -body {
    lindex [split [string trim [exec $python [file join $root tests layout_picture_test.py] 2>@1]] \n] end
} -result {5 passed, 0 failed}

test floorplan-layout-command-1 {omeris layout refuses an unknown variant, option or sizing before Magic runs} -body {
    list [command layout -variant round] [command layout -size x] \
        [lindex [command layout -sizing [file join $cases sizing_garbled.tcl]] 0]
} -result {{1 {omeris layout: unknown variant 'round', expected one of finger, stack}} {2 {omeris layout: unknown option '-size', see 'omeris help layout'}} 1}

# M3 STUDY TABLE

proc m3_files {label iref {skip {}} {report {"sbcs.area_um2": {"value": 100}, "sbcs.wiring_fF": {"value": 10}, "spec.mismatch_spread": {"value": 0.02}}}} {
    set folder [file join $::root build tests m3_table $label]
    file mkdir $folder
    set lines [list row,where,value,unit,netlist]
    foreach row {iref line_sensitivity temperature_coefficient} {
        foreach corner {tt tt_cold tt_hot ss_cold ss ss_hot ff_cold ff ff_hot} {
            if {"$row $corner" ne $skip} {
                lappend lines "$row,$corner,[expr {$row eq "iref" ? $iref : 1.0}],x,layout"
            }
        }
    }
    files::write_file [file join $folder values.csv] [join $lines \n]\n
    files::write_file [file join $folder report.json] "{\"figures\": {$report}}\n"
    list [file join $folder values.csv] [file join $folder report.json]
}

proc m3_table {finger stack} {
    set out [file join $::root build tests m3_table out.rst]
    set status [catch {exec $::python [file join $::root doc m3_table.py] --run test --finger {*}$finger \
        --stack {*}$stack --out $out 2>@1} message]
    if {$status} {
        return [list 1 [lindex [split [string trim $message] \n] 0]]
    }
    list 0 [files::read_text $out table]
}

test floorplan-m3-table-1 {the stack's change against the finger is by hand 5 over 4, and 4 over 5 the other way} -body {
    set four [m3_files four 4.0]
    set five [m3_files five 5.0]
    list [regexp -all {\+25\.0 %} [lindex [m3_table $four $five] 1]] [regexp -all {\-20\.0 %} [lindex [m3_table $five $four] 1]]
} -result {9 9}

test floorplan-m3-table-2 {a missing corner, a garbled value or a missing figure fails} -body {
    set good [m3_files good 4.0]
    list [m3_table $good [m3_files missing 4.0 {line_sensitivity ss}]] \
        [m3_table $good [m3_files garbled 4.0x]] \
        [m3_table $good [m3_files nofigure 4.0 {} {"sbcs.area_um2": {"value": 100}}]]
} -match glob -result {{1 {m3_table: */missing/values.csv has no extracted line_sensitivity at ss}} {1 {m3_table: */garbled/values.csv: iref at tt is '4.0x', not a number}} {1 {m3_table: */nofigure/report.json has no figure sbcs.wiring_fF}}}
