source [file join [file dirname [info script]] bench.tcl]
namespace import ::matramp::measure::*

namespace eval model {
    # trim code of the reset and release transient
    variable code 32

    # events of that transient: release, reset from about 1.4 V, release
    # again, end past the ceiling
    variable release 4.25e-6
    variable reset 10.25e-6
    variable again 13.25e-6
    variable end 17.5e-6

    # comparator search: first step, shrink factor below 2 so that a late
    # decision can still be undone, and steps
    variable search_step 35.6e-3
    variable search_ratio 1.8
    variable search_steps 12

    # the accuracy check reruns the ramp and the comparator at tighter tolerances
    variable ramp_reltol 1e-3
    variable ramp_step 100n
    variable comparator_reltol 1e-4
    variable comparator_step 2n
    if {[info exists ::env(MATRAMP_MODEL_CHECK)]} {
        set ramp_reltol 1e-5
        set ramp_step 20n
        set comparator_reltol 1e-5
    }
}

# ngspice draws each device's mismatch in netlist order. The decks here that
# hold the whole block place it first, and the comparator deck and
# bench::trim_search repeat the block's head (ladder and comparator, then the
# bias, then the sink at the head of the integrator), so that every block gets
# the draws it has in matramp_analog. Only the feedback capacitor of the trim
# search draws others, a spread of under 0.01% for 10 pF of MIM.
proc model::check_order {} {
    foreach {file head} {
        matramp_analog.spice {xladder xcomparator xbias xintegrator}
        matramp_integrator.spice {xsink}
    } {
        set channel [open [file join $bench::root spice $file]]
        set text [read $channel]
        close $channel
        set instances {}
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*(x\S+)} $line -> instance]} {
                lappend instances [string tolower $instance]
            }
        }
        if {[lrange $instances 0 [llength $head]-1] ne $head} {
            error "model: $file starts with [lrange $instances 0 [llength $head]-1], not $head, so the block benches no longer get the block's mismatch draws"
        }
    }
}

proc model::wave {file index} {
    read_waveform [file join [bench::dir] $file] $index
}

# trim search

proc model::sink {} {
    set search [bench::trim_search]
    dict create sink_a [dict get $search currents] cf_f [dict get $search cf]
}

# op-amp, virtual ground and ladder taps

# A servo through 1 GH parks core near 0.9 V at dc and is open above a few
# hertz. Its shift is clamped so that it never pulls sum below 0.35 V, where
# the open reset switch would conduct. The gain is read at 10 mHz from the
# op-amp's own pins, so the servo does not enter it. csum is read at 1 MHz,
# where the op-amp's gain has fallen to about 20 and the charge through Cf no
# longer swamps the charge on the summing node.
proc model::opamp {values cf} {
    foreach name {core sum vg tap_low gain top sum_re sum_im core_re core_im tap_high} {
        set $name [bench::result $values $name]
    }
    if {abs($core - 0.9) > 0.05 || abs($sum - $vg) > 0.02} {
        error "model: the servo left core at $core V and sum at $sum V against vg at $vg V"
    }

    # injected 1 A = jw csum vsum + jw Cf (vsum - vcore)
    set omega [expr {2 * acos(-1) * $top}]
    set real [expr {1 + $omega * $cf * ($sum_im - $core_im)}]
    set imaginary [expr {-$omega * $cf * ($sum_re - $core_re)}]
    set csum [expr {($imaginary * $sum_re - $real * $sum_im) / ($sum_re ** 2 + $sum_im ** 2) / $omega}]

    # offset as the model takes it: sum = vref + offset - core / gain
    dict create \
        vref_v $vg \
        opamp_gain $gain \
        opamp_offset_v [expr {$sum - $vg + $core / $gain}] \
        csum_f $csum \
        tap_low_v $tap_low \
        tap_high_v $tap_high
}

# reset, release and ceiling

# One transient: the block is held in reset, released into a ramp at the
# code, lifted to about 1.4 V by a current drawn from the summing node, reset
# again and released, then driven into its ceiling the same way. The currents
# stand in for a long ramp, which would take most of the run time.
proc model::integrator {} {
    variable release
    variable reset
    variable again
    variable end
    set vdd [bench::vdd]
    set core [model::wave model_integrator.txt 0]
    set out [model::wave model_integrator.txt 1]
    set rst [model::wave model_integrator.txt 2]
    set half [expr {$vdd / 2.0}]

    # level held in reset, and the ramp after release taken back to the edge
    set released [first_crossing $rst $half 4e-6 fall]
    set start [dict get [wave_stats $core [expr {$released - 0.5e-6}] [expr {$released - 10e-9}]] mean]
    set first [expr {$released + 1.0e-6}]
    set last [expr {$released + 3.9e-6}]
    lassign [::matramp::measure::samples $core integrator] core_times core_values
    lassign [::matramp::measure::cut $core_times $core_values $first $last integrator] times values
    lassign [::matramp::measure::line_fit $times $values integrator] slope mean middle
    set step [expr {$mean + $slope * ($released - $middle) - $start}]
    set lag [expr {([dict get [wave_stats $core $first $last] mean] - [dict get [wave_stats $out $first $last] mean]) / $slope}]

    # fall from about 1.4 V after the second reset
    set closed [first_crossing $rst $half 10e-6]
    set reopened [first_crossing $rst $half 13e-6 fall]
    set settled [dict get [wave_stats $core [expr {$reopened - 0.3e-6}] [expr {$reopened - 10e-9}]] mean]
    set height [expr {[::matramp::measure::values_at $core_times $core_values [list $closed] integrator] - $settled}]
    set upper [first_crossing $core [expr {$settled + 0.8 * $height}] $closed fall]
    set lower [first_crossing $core [expr {$settled + 0.4 * $height}] $closed fall]
    set slew [expr {0.4 * $height / ($lower - $upper)}]
    set near [first_crossing $core [expr {$settled + 10e-3}] $closed fall]
    set nearer [first_crossing $core [expr {$settled + 1e-3}] $closed fall]
    set tau [expr {($nearer - $near) / log(10.0)}]
    if {abs($settled - $start) > 0.1e-3} {
        error "model: core settles at $settled V after the second reset, not at the $start V of the first"
    }

    set top [wave_stats $core [expr {$end - 0.5e-6}] $end]
    if {[dict get $top span] > 1e-3} {
        error "model: core still moves by [dict get $top span] V in the last 0.5 us, so it has not reached its ceiling"
    }

    bench::note [format "ramp after release %.5g V/us, reset from %.3f V" [expr {$slope * 1e-6}] [expr {$settled + $height}]]
    dict create \
        start_v $start \
        reset_step_v $step \
        reset_tau_s $tau \
        reset_slew_v_per_s $slew \
        ceiling_v [dict get $top high] \
        out_delay_s $lag
}

# comparator offsets and latency

# The ladder and the comparator run alone, at the head of the deck as at the
# head of matramp_analog, so that they draw the mismatch of the block. Core is
# driven through 5 kohm onto 5 pF, near the op-amp's output at the comparator's
# edges. The comparator is clocked, and a current fed into or drawn from the
# search node while CLK is low moves core by a step that shrinks every clock,
# upwards after a low decision and downwards after a high one, so core closes
# in on the threshold as in a successive approximation. The threshold lies
# between the highest input decided low and the lowest decided high. The same
# search on the whole block took four times as long, and its thresholds lay
# within 0.7 mV of these at tt and two of its mismatch samples.
proc model::comparator {taps} {
    variable search_step
    variable search_ratio
    variable search_steps
    variable comparator_reltol
    variable comparator_step
    set vdd [bench::vdd]
    set core_f 10e-12

    # windows 270 to 420 ns after the edges, so CMP has settled and core has
    # moved before the next edge
    set window 150e-9
    set envelope {0 0}
    set size $search_step
    for {set edge 1} {$edge <= $search_steps} {incr edge} {
        set start [expr {0.25e-6 + 0.5e-6 * $edge + 0.27e-6}]
        set current [format %.5e [expr {$size * $core_f / $window}]]
        lappend envelope [format %.5e $start] 0 [format %.5e [expr {$start + 2e-9}]] $current \
            [format %.5e [expr {$start + $window}]] $current [format %.5e [expr {$start + $window + 2e-9}]] 0
        set size [expr {$size / $search_ratio}]
    }
    set edges [expr {$search_steps + 1}]
    set end [expr {0.25e-6 + 0.5e-6 * $edges + 0.3e-6}]

    lassign $taps low high
    bench::deck model_comparator "matramp model: comparator offset at each tap and latency" [string cat \
        "xladder vref tapsel cref vg vdd 0 matramp_ladder\n" \
        "xcomparator core cref clk cmpen cmp vdd 0 matramp_comparator\n" \
        [bench::drivers] [bench::sources] [bench::clock clk] \
        [string map [list @LOW@ $low @HIGH@ $high @CORE@ $core_f @ENVELOPE@ [join $envelope { }] @RELTOL@ $comparator_reltol @STEP@ $comparator_step @END@ $end] {
cvg vg 0 40f
ccmp cmp 0 5f
vtapsel tapsel 0 {tsel}
vcmpen cmpen 0 {vdd}
.param tsel=0 level=@LOW@
vlevel level 0 {level}
rlevel level search 1g
csearch search 0 @CORE@
venvelope envelope 0 pwl(@ENVELOPE@)
bsearch 0 search i = v(envelope) * tanh((0.5 * {vdd} - v(cmp)) * 20)
edrive drive 0 search 0 1
rdrive drive core 5k
cdrive core 0 5p
.options reltol=@RELTOL@
.csparam vdd_high = {vdd}
.control
save v(core) v(clk) v(cmp)
tran @STEP@ @END@ 0 50n
wrdata model_comparator_low.txt v(core) v(clk) v(cmp)
alterparam tsel = $&vdd_high
alterparam level = @HIGH@
reset
tran @STEP@ @END@ 0 50n
wrdata model_comparator_high.txt v(core) v(clk) v(cmp)
.endc
}]]
    bench::run model_comparator

    set half [expr {$vdd / 2.0}]
    set result [dict create]
    set latency 0.0
    foreach side {low high} tap $taps {
        set file model_comparator_$side.txt
        set core [model::wave $file 0]
        set clock [model::wave $file 1]
        set decision [model::wave $file 2]
        lassign [::matramp::measure::samples $core comparator] core_times core_values
        lassign [::matramp::measure::samples $decision comparator] cmp_times cmp_values

        # input at each edge and the decision that it gave; edge 0 meets the
        # latch as the operating point left it
        set inputs {}
        set decisions {}
        set times {}
        for {set edge 1} {$edge <= $edges} {incr edge} {
            set time [first_crossing $clock $half [expr {0.25e-6 + 0.5e-6 * $edge - 0.1e-6}]]
            lappend times $time
            lappend inputs [lindex [::matramp::measure::values_at $core_times $core_values [list $time] comparator] 0]
            set level [lindex [::matramp::measure::values_at $cmp_times $cmp_values [list [expr {$time + 0.25e-6}]] comparator] 0]
            lappend decisions [expr {$level > $half}]
        }
        set below [lmap input $inputs decided $decisions {if {$decided} continue; set input}]
        set above [lmap input $inputs decided $decisions {if {!$decided} continue; set input}]
        if {![llength $below] || ![llength $above]} {
            error "model: the comparator at the $side tap decided [lindex $decisions 0] on every edge from [lindex $inputs 0] V to [lindex $inputs end] V, so its threshold lies outside the search"
        }
        set highest_low [tcl::mathfunc::max {*}$below]
        set lowest_high [tcl::mathfunc::min {*}$above]
        if {$highest_low - $lowest_high > 2e-3} {
            error "model: the comparator at the $side tap decided low at $highest_low V and high at $lowest_high V"
        }
        set threshold [expr {0.5 * ($highest_low + $lowest_high)}]
        dict set result cmp_offset_${side}_v [expr {$threshold - $tap}]
        bench::note [format "comparator at the %s tap: threshold %.4f V, bracket %.3f mV" \
            $side $threshold [expr {($lowest_high - $highest_low) * 1e3}]]

        # latency of the decisions that changed with at least 2 mV of overdrive
        set previous [lindex $decisions 0]
        foreach time [lrange $times 1 end] input [lrange $inputs 1 end] decided [lrange $decisions 1 end] {
            if {$decided != $previous && abs($input - $threshold) >= 2e-3} {
                set settle [first_crossing $decision $half $time [expr {$decided ? "rise" : "fall"}]]
                set latency [expr {max($latency, $settle - $time)}]
            }
            set previous $decided
        }
    }
    if {!($latency > 0)} {
        error "model: no decision changed with 2 mV or more of overdrive, so no latency was measured"
    }
    dict set result cmp_latency_s $latency
    return $result
}

# noise

# benches/noise.sp as it stands, with its output spectrum written as well. It
# runs without KLU, which breaks .noise. The bandwidth is that of a first-order
# low-pass with the density at 1 MHz, inside the op-amp's flat band, and the
# same rms.
proc model::noise {} {
    set channel [open [file join $bench::root benches noise.sp]]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set body [join [lrange $lines 1 end] \n]
    if {[lindex $lines end] ne ".end" || [string first {echo "out_uv = $&out_uv"} $body] < 0} {
        error "model: benches/noise.sp no longer ends in .end with an out_uv line"
    }
    set body [string map [list {echo "out_uv = $&out_uv"} "echo \"out_uv = \$&out_uv\"\nwrdata model_noise_out.txt onoise_spectrum"] $body]
    set path [file join [bench::dir] model_noise.sp]
    set out [open $path w]
    puts $out "matramp model: noise estimates from .noise"
    puts $out ".include [bench::env SIGNOFF_HEADER]"
    puts $out ".include [bench::env SIGNOFF_NETLIST]"
    puts $out $body
    close $out

    set log [bench::run model_noise]
    foreach name {walk_uv out_uv} {
        if {![regexp -line "^$name = (\\S+)\\s*$" $log -> $name] || ![string is double -strict [set $name]]} {
            error "model: the noise run printed no $name"
        }
    }
    set spectrum [model::wave model_noise_out.txt 0]
    set density [lindex [::matramp::measure::values_at {*}[::matramp::measure::samples $spectrum noise] {1e6} noise] 0]
    set variance [expr {($out_uv * 1e-6) ** 2}]
    dict create \
        noise_walk_v [expr {$walk_uv * 1e-6}] \
        noise_out_v [expr {$out_uv * 1e-6}] \
        noise_out_hz [expr {2.0 * $variance / (acos(-1) * $density ** 2)}]
}

# A mismatch sample is judged on the duration alone, so only a run without
# mismatch runs the transistor ramp, at the code that the trim search picks so
# that both ramps cover the window within the full ramp's 103 clocks.
proc model::sampled {} {
    expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}
}

proc model::ramp_code {sink} {
    if {[model::sampled]} {
        return {}
    }
    set currents [dict get $sink sink_a]
    set code [::matramp::measure::trim_pick $currents [dict get $sink cf_f]]
    list $code [expr {[lindex $currents $code] / [dict get $sink cf_f]}]
}

# parameter file

proc model::parameters {code} {
    model::check_order
    set sink [model::sink]
    set cf [dict get $sink cf_f]
    set ramp [model::ramp_code $sink]
    set block [model::block $code $cf {*}$ramp]
    if {[llength $ramp]} {
        dict set block ramp_code [lindex $ramp 0]
    }
    set taps [list [dict get $block tap_low_v] [dict get $block tap_high_v]]
    dict merge $sink $block [model::comparator $taps] [model::noise]
}

proc model::write_parameters {parameters path} {
    set names {cf_f csum_f vref_v opamp_gain opamp_offset_v start_v reset_step_v reset_tau_s
        reset_slew_v_per_s ceiling_v out_delay_s tap_low_v tap_high_v cmp_offset_low_v cmp_offset_high_v
        cmp_latency_s noise_walk_v noise_out_v noise_out_hz}
    set out [open $path w]
    set sample "no mismatch"
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set sample "mismatch seed $::env(SIGNOFF_SEED)"
    }
    puts $out "# matramp model parameters, [bench::env SIGNOFF_CORNER], $sample"
    foreach name $names {
        if {$name eq "noise_walk_v"} {
            puts $out "# noise figures are estimates from .noise, not transient noise"
        }
        puts $out [format "%-20s %.10g" $name [dict get $parameters $name]]
    }
    set code 0
    foreach current [dict get $parameters sink_a] {
        puts $out [format "sink_a %2d %.10g" $code $current]
        incr code
    }
    close $out
}

# transistor ramp

# The full ramp alone at a fixed code, the comparator idle and its clock held
# low, which takes the clock edges out of the time step. At reltol 1e-3 and
# 100 ns the duration agrees with a run at 1e-5 and 20 ns to better than 1 ppm.
proc model::transistor_ramp {} {
    variable release
    set wave [model::wave model_ramp.txt 0]
    slope_duration [bench::after $wave $release] 0.45 1.35
}

# one deck for the op-amp, the reset transient and the transistor ramp

# Reading the kit's models and the block takes about 9 s a run, so the
# three share one run and move between them by parameters. The servo's path
# is opened by 1e15 ohm outside the op-amp's analyses, because its inductor
# would carry the sink's current frozen from the operating point. A driver's
# input is high for a low pin.
proc model::block {code cf {ramp_code ""} {ramp_slope ""}} {
    variable release
    variable reset
    variable again
    variable end
    variable ramp_reltol
    variable ramp_step
    set vdd [bench::vdd]

    # charge for about 1.4 V at the reset, and for about 0.1 V past the supply
    set lift [expr {(1.40 - 0.48) * $cf / 1e-6}]
    set push [expr {($vdd + 0.1 - 0.40) * $cf / 1e-6}]
    set points {0 0 8.5u 0 8.52u {lift} 9.5u {lift} 9.52u 0 13.5u 0 13.52u {push} 14.5u {push} 14.52u {hold}}

    # pins through drivers, levels set by parameters
    set pins ""
    set params ".param lift=0 push=0 hold=0 rservo=1m tapsel_in={vdd} r0={vdd} r1={vdd} r2={vdd} r3={vdd}"
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        append pins "vtrim$bit trim${bit}_in 0 {trim${bit}_in}\nxdtrim$bit trim${bit}_in trim$bit vdd 0 driver\n"
        append params " trim${bit}_in=[expr {($code >> $bit) & 1 ? 0 : "{vdd}"}]"
    }
    set rst_points [list 0 {{r0}}]
    foreach time [list $release $reset $again] level {r1 r2 r3} previous {r0 r1 r2} {
        set time [expr {$time + 5e-9}]
        lappend rst_points [format %.4e $time] "{$previous}" [format %.4e [expr {$time + 2e-9}]] "{$level}"
    }
    append pins "vrst rst_in 0 pwl([join $rst_points { }])\nxdrst rst_in rst vdd 0 driver\n"
    append pins "vstop stop_in 0 {vdd}\nxdstop stop_in stop vdd 0 driver\n"
    append pins "vtapsel tapsel_in 0 {tapsel_in}\nxdtapsel tapsel_in tapsel vdd 0 driver\n"
    append pins "vcmpen cmpen_in 0 {vdd}\nxdcmpen cmpen_in cmpen vdd 0 driver\n"

    # transistor ramp: its code, its release and no lift
    set ramp ""
    if {$ramp_code ne ""} {
        set ramp_end [format %.4e [expr {$release + 1.0 / $ramp_slope + 1.0e-6}]]
        append ramp "alterparam r2 = \$&vdd_high\n"
        append ramp "alterparam lift = 0\nalterparam push = 0\nalterparam hold = 0\n"
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            append ramp "alterparam trim${bit}_in = [expr {($ramp_code >> $bit) & 1 ? 0 : "\$&vdd_high"}]\n"
        }
        append ramp "option reltol=$ramp_reltol vntol=1e-6 abstol=1e-12\nreset\n"
        append ramp "tran 5n $ramp_end 0 $ramp_step\nwrdata model_ramp.txt v(out)\n"
    }

    bench::deck model_block "matramp model: op-amp, virtual ground, taps, reset transient, transistor ramp" [string cat \
        [bench::dut] [bench::drivers] [bench::sources] "vclk clk 0 0\n" $pins $params \n \
        "ilift xdut.xintegrator.sum 0 pwl([join $points { }])\n" \
        [string map [list @LIFT@ $lift @PUSH@ $push @END@ $end @RAMP@ $ramp] {
bshift xdut.core servo v = min(0.5, max(v(xdut.core) - 0.35, 0))
lservo servo servo_open 1e9
rservo servo_open xdut.xintegrator.sum {rservo}
iinj 0 xdut.xintegrator.sum dc 0 ac 1
.csparam vdd_high = {vdd}
.control
save xdut.core xdut.xintegrator.sum xdut.vg xdut.cref out rst
op
let core = v(xdut.core)
let sum = v(xdut.xintegrator.sum)
let vg = v(xdut.vg)
let tap = v(xdut.cref)
echo "result core = $&core"
echo "result sum = $&sum"
echo "result vg = $&vg"
echo "result tap_low = $&tap"
ac dec 1 10m 1meg
let last = length(frequency) - 1
let top = frequency[last]
echo "result top = $&top"
let gain = mag(v(xdut.core)[0]/(v(xdut.vg)[0] - v(xdut.xintegrator.sum)[0]))
echo "result gain = $&gain"
let sum_re = real(v(xdut.xintegrator.sum)[last])
let sum_im = imag(v(xdut.xintegrator.sum)[last])
let core_re = real(v(xdut.core)[last])
let core_im = imag(v(xdut.core)[last])
echo "result sum_re = $&sum_re"
echo "result sum_im = $&sum_im"
echo "result core_re = $&core_re"
echo "result core_im = $&core_im"
alterparam tapsel_in = 0
reset
op
let tap = v(xdut.cref)
echo "result tap_high = $&tap"
alterparam tapsel_in = $&vdd_high
alterparam rservo = 1e15
alterparam r0 = 0
alterparam r2 = 0
alterparam lift = @LIFT@
alterparam push = @PUSH@
alterparam hold = 0.5u
option reltol=1e-5 vntol=1e-8 abstol=1e-14
reset
tran 5n @END@ 0 50n
wrdata model_integrator.txt v(xdut.core) v(out) v(rst)
@RAMP@.endc
}]]
    set values [bench::results [bench::run model_block]]
    set result [dict merge [model::opamp $values $cf] [model::integrator]]
    if {$ramp_code ne ""} {
        dict set result ramp_us [model::transistor_ramp]
    }
    return $result
}

# the model

# Icarus runs the search and the fixed code, the Verilator build of the same
# testbench (make model) the long histogram record
proc model::compile {} {
    bench::iverilog model matramp_model_tb [file join [bench::dir] matramp_model_tb.vvp] \
        {rtl/matramp_model.sv rtl/matramp_ctrl.sv verif/matramp_model_tb.sv}
}

# one run of the testbench, its "model: NAME = VALUE" lines as a dict
proc model::simulate {name command} {
    set run [bench::testbench model $name $command]
    if {[llength [dict get $run fails]]} {
        error "model: the $name run reported '[lindex [dict get $run fails] 0]', see [dict get $run log]"
    }
    dict get $run values
}

proc model::value {values key name} {
    if {![dict exists $values $key]} {
        error "model: the $name run printed no $key"
    }
    return [dict get $values $key]
}

# full search from RST_N, then one full ramp
proc model::search {image params seed} {
    set wave [file join [bench::dir] model_search_wave.txt]
    set values [model::simulate model_search [list vvp -n $image +mode=search +params=$params +seed=$seed +wave=$wave]]
    if {[model::value $values cal_done search] != 1 || [model::value $values cal_fault search] != 0} {
        error "model: the search ended without CAL_DONE or in CAL_FAULT"
    }
    bench::note [format "model search: trim %s, verify count %s, CAL_DONE at %s us" \
        [model::value $values trim search] [model::value $values verify_count search] [model::value $values cal_done_us search]]
    slope_duration [read_waveform $wave] 0.45 1.35
}

# the model's ramp at a fixed code
proc model::fixed {image params seed code} {
    set wave [file join [bench::dir] model_fixed_wave.txt]
    model::simulate model_fixed [list vvp -n $image +mode=fixed +code=$code +params=$params +seed=$seed +wave=$wave]
    slope_duration [read_waveform $wave] 0.45 1.35
}

# histogram of the full ramps through the ideal quantizer. Codes are judged
# from the first to the last that every ramp crosses in full, so the lowest
# codes, under the opening of RAMP_VALID near 0.409 V, are printed as uncovered.
# The OUT noise moves each code's hits from ramp to ramp, so the worst DNL
# falls with the number of ramps and not with the sampling rate (0.050 LSB at
# 2000 ramps and 0.033 LSB at 4000 on tt parameters, at 1.9, 3.9 or 7.7 ns alike).
variable model::ramps 4000
variable model::period_ns 7.741

proc model::histogram {params seed} {
    variable ramps
    variable period_ns
    set binary [file join $bench::root build model Vmatramp_model_tb]
    if {![file executable $binary]} {
        error "model: $binary is missing, so make model has not run"
    }
    set path [file join [bench::dir] model_hist.txt]
    set values [model::simulate model_histogram [list $binary +mode=histogram +params=$params +seed=$seed \
        +ramps=$ramps +period_ns=$period_ns +hist=$path]]
    set low [model::value $values covered_low histogram]
    set high [model::value $values covered_high histogram]
    set hits [read_histogram $path]
    set first [expr {$low + 1}]
    set last [expr {$high - 1}]
    if {$last - $first < 2} {
        error "model: the ramps cover codes $low to $high only"
    }

    # partial end codes of the judged record are added back as zero so that
    # histogram_dnl takes exactly first to last
    set judged [concat [list 1] [lrange $hits $first $last] [list 1]]
    set result [histogram_dnl $judged 0.05 200]
    set misses [lmap code [dict get $result misses] {expr {$code - 1 + $first}}]
    set dnl [dict get $result dnl]
    foreach code $misses {
        set index [expr {$code - $first}]
        bench::note [format "model histogram: code %d misses, %d hits, DNL %+.4f LSB" \
            $code [lindex $hits $code] [lindex $dnl $index]]
    }
    if {$first > 0} {
        bench::note [format "model histogram: codes 0 to %d (%.4f to %.4f V) are not crossed in full by every ramp, below the opening of RAMP_VALID" \
            [expr {$first - 1}] 0.40 [expr {0.40 + $first / 4096.0}]]
    }
    if {$last == 4094} {
        bench::note "model histogram: code 4095 takes every sample above 1.3998 V and is not judged"
    } elseif {$last < 4094} {
        bench::note [format "model histogram: codes %d to 4095 are not crossed in full by every ramp" [expr {$last + 1}]]
    }
    bench::note [format "model histogram: %d ramps, codes %d to %d judged, %.0f hits a code on average, worst DNL %+.4f LSB at code %d, %d misses" \
        $ramps $first $last [dict get $result mean_hits] [dict get $result worst_dnl] \
        [expr {[dict get $result worst_code] - 1 + $first}] [llength $misses]]
    dict create dnl_lsb [dict get $result dnl_lsb] min_hits [dict get $result min_hits]
}

if {[info script] eq $::argv0} {
    set seed [expr {[model::sampled] ? $::env(SIGNOFF_SEED) : 1}]

    set parameters [model::parameters $model::code]
    set params [file join [bench::dir] model_params.txt]
    model::write_parameters $parameters $params
    dict for {name value} $parameters {
        if {$name in {sink_a ramp_code ramp_us}} {
            continue
        }
        set line [format "%-20s %.6g" $name $value]
        if {[string match noise_* $name]} {
            append line " (estimate from .noise)"
        }
        bench::note $line
    }

    set image [model::compile]
    bench::figure duration_us [model::search $image $params $seed]

    if {![model::sampled]} {
        set histogram [model::histogram $params $seed]
        bench::figure hist_dnl_lsb [dict get $histogram dnl_lsb]
        bench::figure hist_min_hits [dict get $histogram min_hits]

        set code [dict get $parameters ramp_code]
        set transistors [dict get $parameters ramp_us]
        set model [model::fixed $image $params $seed $code]
        bench::note [format "code %d: model %.4f us, transistors %.4f us" $code $model $transistors]
        bench::figure agreement_pct [expr {100.0 * abs($model - $transistors) / $transistors}]
    }
}
