# ============================================================================
# read_noise.test              Measurements of read_noise on a stand-in
# ============================================================================

package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]

# ----------------------------------------------------------------------------
# Deck on the stand-in circuit
# ----------------------------------------------------------------------------
# The bench is copied unchanged except for its include of sa_core.sp, which
# gives way to the stand-in. The resistor check runs on the kit's rppd, so
# the kit's models are loaded as signoff loads them at tt. renames maps text
# of the stand-in copy to a replacement, and resistor names the file that
# takes the place of the kit's resistor library.

proc kit_models {} {
    global env
    return [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
}

# write_deck loads only the kit's PSP model, and the kit's rppd is an
# r3_cmc device, so its OSDI file is added to the start-up file here.
proc add_resistor_model {dir} {
    global env
    set osdiDir [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set out [open [file join $dir .spiceinit] a]
    puts $out "osdi '[file join $osdiDir r3_cmc.osdi]'"
    close $out
}

proc noise_deck {name settings {renames {}} {resistor kit}} {
    global root
    set dir [deck_folder $name]
    set standin [standin_copy $dir tests/cases/noise_standin.sp $settings]

    if {[llength $renames]} {
        set in [open $standin]
        set original [read $in]
        close $in
        set text [string map $renames $original]
        if {$text eq $original} {
            error "no text of the renames in the stand-in"
        }
        set out [open $standin w]
        puts -nonewline $out $text
        close $out
    }

    if {![regexp -line {^options\s*=\s*"([^"]*)"} \
            [project_text signoff/wisbit.toml] -> options]} {
        error "no simulator options in signoff/wisbit.toml"
    }
    set models [kit_models]
    set header [list \
        ".lib [file join $models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $models cornerMOShv.lib] mos_tt" \
        ".lib [file join $models cornerCAP.lib] cap_typ"]
    if {$resistor eq "kit"} {
        lappend header ".lib [file join $models cornerRES.lib] res_typ"
    } elseif {$resistor ne ""} {
        lappend header ".include [file join $root $resistor]"
    }
    lappend header ".option $options" ".temp 27" ".param vdd=1.2"

    set replace [dict create benches/sa_core.sp ".include $standin"]
    write_deck $dir [bench_lines benches/read_noise.sp $replace] $header 1
    add_resistor_model $dir
    return $dir
}

# The bench's own rppd, measured at 1 mV by an operating point
proc rppd_kohm {} {
    if {![regexp -line {^xrcheck\s.*\mrppd\s+(.*)$} \
            [project_text benches/read_noise.sp] -> geometry]} {
        error "no rppd check in benches/read_noise.sp"
    }
    set dir [deck_folder rppd_reference]
    set lines [list "rppd reference" \
        "xr     a      0      0      rppd $geometry" \
        "va     a      0      1m" \
        ".control" "op" "let rppd_kohm = -1m / i(va) * 1e-3" \
        {echo "rppd_kohm = $&rppd_kohm"} ".endc" ".end"]
    set header [list ".lib [file join [kit_models] cornerRES.lib] res_typ" \
        ".temp 27"]
    write_deck $dir $lines $header
    add_resistor_model $dir
    lassign [run_deck $dir] code figures
    if {$code || ![dict exists $figures rppd_kohm]} {
        error "the rppd reference did not run"
    }
    return [dict get $figures rppd_kohm]
}

# ----------------------------------------------------------------------------
# Closed-form answers
# ----------------------------------------------------------------------------
# The spot carries 5 nA at 0.9 V of gate, so the line sits at 5 mV and the
# mirror discharges 10 fF by 0.4 V in 800 ns. The line's time constant is
# 200 fF times 1 Mohm in parallel with the spot's slope. The input density is
# the generator's 4kT/R times gain squared plus the spot's 2qI, and a boxcar
# of length T behind a pole of time constant tau has a noise bandwidth of
# (1 - tau/T (1 - exp(-T/tau))) / 2T.

set standinValues {
    iweak 5e-9  ibudget 2.4e-9  gate 0.9  line_res 1e6  line_cap 200e-15
    noise_res 1e6  race_cap 10e-15  race_trip 0.4  kelvin 300.15
}

proc noise_power {gain} {
    global standinValues
    dict with standinValues {}
    set thermal [expr {4 * 1.380649e-23 * $kelvin / $noise_res}]
    set shot [expr {2 * 1.602176634e-19 * $iweak}]
    return [expr {$thermal * $gain * $gain + $shot}]
}

# generator gain that doubles the input noise power of gain 1
proc doubling_gain {} {
    set shot [noise_power 0]
    set single [noise_power 1]
    return [expr {sqrt((2 * $single - $shot) / ($single - $shot))}]
}

proc expected_figures {gain} {
    global standinValues
    dict with standinValues {}
    set race [expr {$race_cap * $race_trip / $iweak}]

    set vox [expr {$gate - $line_res * $iweak}]
    set growth [expr {exp(($vox - 0.6) / 0.15)}]
    set i600 [expr {$iweak / ($growth - exp(-4))}]
    set slope [expr {$i600 * $growth / 0.15}]
    set tau [expr {$line_cap / (1 / $line_res + $slope)}]

    set band [expr {(1 - $tau / $race * (1 - exp(-$race / $tau))) / (2 * $race)}]
    set sigma [expr {sqrt([noise_power $gain] * $band)}]
    return [dict create \
        race_ns         [expr {$race * 1e9}] \
        noise_band_khz  [expr {$band * 1e-3}] \
        noise_rms_na    [expr {$sigma * 1e9}] \
        noise_6sigma_na [expr {6 * $sigma * 1e9}] \
        margin_sigma    [expr {($iweak - $ibudget) / $sigma}]]
}

# within a fraction of the closed-form figure
proc close_to {figures expected name fraction} {
    set want [dict get $expected $name]
    return [near [dict get $figures $name] $want [expr {abs($want) * $fraction}]]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test read-noise-known-1 {weak cell, race and margin of the stand-in} -body {
    lassign [run_deck [noise_deck known {}]] code figures
    set expected [expected_figures 1]
    list $code \
        [near [dict get $figures weak_cell_na] 5.0 0.03] \
        [close_to $figures $expected race_ns 0.005] \
        [near [dict get $figures vl_mid_drop_mv] 200 2] \
        [near [dict get $figures vr_mid_drop_mv] 80 1] \
        [close_to $figures $expected noise_band_khz 0.02] \
        [close_to $figures $expected noise_rms_na 0.02] \
        [close_to $figures $expected noise_6sigma_na 0.02] \
        [close_to $figures $expected margin_sigma 0.02]
} -result {0 1 1 1 1 1 1 1 1}

test read-noise-known-2 {twice the noise power lowers the margin by sqrt(2)} -body {
    lassign [run_deck [noise_deck single {}]] code1 single
    set settings [list noise_gain [format %.6f [doubling_gain]]]
    lassign [run_deck [noise_deck double $settings]] code2 double
    set ratio [expr {[dict get $single margin_sigma] \
        / [dict get $double margin_sigma]}]
    set rmsRatio [expr {[dict get $double noise_rms_na] \
        / [dict get $single noise_rms_na]}]
    list $code1 $code2 \
        [near $ratio [expr {sqrt(2)}] 0.01] \
        [near $rmsRatio [expr {sqrt(2)}] 0.01] \
        [near [dict get $double noise_band_khz] \
            [dict get $single noise_band_khz] 0.01] \
        [close_to $double [expected_figures [doubling_gain]] margin_sigma 0.02]
} -result {0 0 1 1 1 1}

test read-noise-resistor {the kit rppd gives its own resistance and 4kT/R} -body {
    lassign [run_deck [noise_deck resistor {}]] code figures
    set reference [rppd_kohm]
    list $code \
        [near [dict get $figures rppd_kohm] $reference [expr {0.005 * $reference}]] \
        [near [dict get $figures rppd_noise_ratio] 1.0 0.02]
} -result {0 1 1}

# ----------------------------------------------------------------------------
# Silent sources
# ----------------------------------------------------------------------------
# With the generator off, only the spot's 2q x 5 nA is left, which is below
# the bench's floor of 2q x 8 nA.

test read-noise-silent {a stand-in without its noise generator fails} -body {
    lassign [run_deck [noise_deck silent {noise_gain 0}]] code figures output
    list [expr {$code != 0}] \
        [regexp {error: the noise is below the shot noise} $output] \
        [dict exists $figures margin_sigma]
} -result {1 1 0}

test read-noise-resistor-silent {a noiseless rppd fails the resistor check} -body {
    set dir [noise_deck rppd_silent {} {} tests/cases/rppd_silent.sp]
    lassign [run_deck $dir] code figures output
    list [expr {$code != 0}] \
        [regexp {error: the kit poly resistor is silent} $output] \
        [dict exists $figures margin_sigma] \
        [dict exists $figures rppd_noise_ratio]
} -result {1 1 0 0}

test read-noise-no-resistor {no resistor model gives no figures} -body {
    lassign [run_deck [noise_deck no_resistor {} {} ""]] code figures
    list [expr {$code != 0}] [dict size $figures]
} -result {1 0}

# ----------------------------------------------------------------------------
# Race order and missing events
# ----------------------------------------------------------------------------
# known-1 has BL ahead of BLB. Here VR falls at 8 nA and wins the race.

test read-noise-blb-leads {a race won by BLB fails} -body {
    lassign [run_deck [noise_deck blb_leads {vr_sink 8n}]] code figures output
    list [expr {$code != 0}] \
        [regexp {error: the weak cell on BL did not lead the race} $output] \
        [dict exists $figures margin_sigma]
} -result {1 1 0}

test read-noise-never {a race that never trips fails} -body {
    lassign [run_deck [noise_deck never {race_never 1}]] code figures output
    list [expr {$code != 0}] \
        [regexp {error: the race did not end inside the sense phase} $output] \
        [dict exists $figures race_ns] \
        [dict exists $figures margin_sigma]
} -result {1 1 0 0}

test read-noise-no-detector {a stand-in without xsa.en fails} -body {
    set renames {"ben    en " "ben    trip " "v(en)" "v(trip)"}
    lassign [run_deck [noise_deck no_detector {} $renames]] code figures output
    list [expr {$code != 0}] \
        [regexp {error: } $output] \
        [dict exists $figures race_ns] \
        [dict exists $figures margin_sigma]
} -result {1 1 0 0}

# ngspice only warns when a condition names a missing vector, and skips the
# block, so the race-state check must stop the run on its own.
test read-noise-no-detector-op {the race-state check fails without xsa.en} -body {
    set renames {"ben    en " "ben    trip " "v(en)" "v(trip)"}
    lassign [run_deck [noise_deck no_detector_op {} $renames]] code figures output
    list [expr {$code != 0}] \
        [regexp {error: no vector v\(xsa\.en\) at the race-state operating point} $output] \
        [regexp {error: the race did not end} $output] \
        [dict exists $figures weak_cell_na]
} -result {1 1 0 0}

# ----------------------------------------------------------------------------
# Simulator counts
# ----------------------------------------------------------------------------
# The deck resets its circuit in the search for 5 nA, before the race and
# before the noise, so ngspice's rusage is read at least four times.

test read-noise-counts {the counts add up over every reset} -body {
    lassign [run_deck [add_rusage [noise_deck counted {}]]] code figures output
    lassign [counts_check $figures $output] iterations points pairs
    list $code $iterations $points [expr {$pairs >= 4}]
} -result {0 1 1 1}

cleanupTests
