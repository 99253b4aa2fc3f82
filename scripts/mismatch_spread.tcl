#!/usr/bin/env tclsh
# Usage: tclsh scripts/mismatch_spread.tcl RUNS BUFFER_RUN FIRST MODEL_OUT, from the project's root, after
# make mismatch-runs, make buffer-offset and make model-mc.
source [file join [file dirname [file normalize [info script]]] model_measure.tcl]
source [file join [file dirname [file normalize [info script]]] statistics.tcl]

lassign $argv runs buffer_run first model_out
if {$runs eq "" || $buffer_run eq "" || ![string is integer -strict $first] || $model_out eq ""} {
    puts stderr "usage: mismatch_spread.tcl RUNS BUFFER_RUN FIRST MODEL_OUT"
    exit 1
}
set corners {tt slow_cold fast_hot}
set lsb [expr {1.6 / 1024}]

# Every value that a log prints under name
proc log_values {log name} {
    set fd [open $log]
    set text [read $fd]
    close $fd
    set values [lmap {all value} [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text] {set value}]
    if {[llength $values] == 0} {
        error "mismatch_spread: $log has no $name"
    }
    statistics::numbers $values
    return $values
}

# Sample folders from number first on, at least count of them
proc sample_folders {folder bench corner count {first 1}} {
    set found {}
    foreach path [lsort -dictionary [glob -nocomplain -type d [file join $folder spec $bench ${corner}_sample_*]]] {
        if {[regexp {_sample_(\d+)$} $path -> number] && $number >= $first} {
            lappend found $path
        }
    }
    if {[llength $found] < $count} {
        error "mismatch_spread: $folder holds [llength $found] $bench samples at $corner from sample $first, not $count"
    }
    return $found
}

set rows {}
proc row {args} {
    lappend ::rows "| [join $args { | }] |"
}

foreach corner $corners {
    # TRANSISTOR SAMPLES
    set inl_folders [sample_folders [file join $runs inl_$corner] inl $corner 16]
    set samples [dict create]
    foreach folder $inl_folders {
        set log [file join $folder command.log]
        foreach level {low mid high} {
            dict lappend samples buffer_${level}_mv [lindex [log_values $log buffer_offset_${level}_mv] 0]
        }
        dict lappend samples tap256_error_lsb [lindex [log_values $log tap256_error_lsb] 0]
        dict lappend samples ladder_inl_lsb [model::signed_worst [log_values $log ladder_inl_lsb]]
        dict lappend samples inl_lsb [model::signed_worst [log_values $log inl_lsb]]

        # The sample's INL again, with its buffer's offset spread between 0.7, 1.5 and 2.3 V alone
        set table [measure::read_table [file join $folder transfer.txt]]
        set codes [measure::column $table code]
        set taps [measure::column $table tap_v]
        set low [expr {1e-3 * [lindex [log_values $log buffer_offset_low_mv] 0]}]
        set mid [expr {1e-3 * [lindex [log_values $log buffer_offset_mid_mv] 0]}]
        set high [expr {1e-3 * [lindex [log_values $log buffer_offset_high_mv] 0]}]
        set outputs [lmap tap $taps {expr {$tap + [statistics::three_level $low $mid $high $tap]}}]
        dict lappend samples three_level_inl_lsb [model::signed_worst [measure::inl $codes $outputs]]
    }
    dict set samples buffer_pair_mv [lmap a [dict get $samples buffer_low_mv] b [dict get $samples buffer_high_mv] {expr {$b - $a}}]

    set block [dict create]
    foreach folder [sample_folders $buffer_run outbuf_offset $corner 10 $first] {
        foreach level {low mid high} {
            dict lappend block buffer_${level}_mv [lindex [log_values [file join $folder run.log] offset_${level}_mv] 0]
        }
    }
    dict set block buffer_pair_mv [lmap a [dict get $block buffer_low_mv] b [dict get $block buffer_high_mv] {expr {$b - $a}}]

    set symmetry [dict create]
    set symmetry_folders [sample_folders [file join $runs symmetry_$corner] symmetry $corner 20]
    foreach folder $symmetry_folders {
        foreach name {sym_mv refp_offset_mv refn_offset_mv} {
            dict lappend symmetry $name [lindex [log_values [file join $folder run.log] $name] 0]
        }
    }

    # MODEL SEEDS
    set table [measure::read_table [file join $model_out mc_$corner.txt]]
    set model [dict create]
    foreach name {buffer_low_mv buffer_mid_mv buffer_high_mv tap256_error_lsb ladder_inl_lsb refp_mv refn_mv} {
        dict set model $name [measure::column $table $name]
    }
    dict set model inl_lsb [measure::column $table inl_worst_lsb]
    dict set model buffer_pair_mv [lmap a [dict get $model buffer_low_mv] b [dict get $model buffer_high_mv] {expr {$b - $a}}]
    set seeds [llength [dict get $model inl_lsb]]

    # SIGMAS
    foreach {label source name model_name} {
        "buffer offset at 0.7 V (PMOS pair), mV" inl buffer_low_mv buffer_low_mv
        "buffer offset at 1.5 V, mV" inl buffer_mid_mv buffer_mid_mv
        "buffer offset at 2.3 V (NMOS pair), mV" inl buffer_high_mv buffer_high_mv
        "NMOS pair against PMOS pair (2.3 V less 0.7 V), mV" inl buffer_pair_mv buffer_pair_mv
        "buffer offset at 0.7 V, block bench, mV" block buffer_low_mv buffer_low_mv
        "buffer offset at 1.5 V, block bench, mV" block buffer_mid_mv buffer_mid_mv
        "buffer offset at 2.3 V, block bench, mV" block buffer_high_mv buffer_high_mv
        "pair difference, block bench, mV" block buffer_pair_mv buffer_pair_mv
        "tap error at code 256 (ladder only), LSB" inl tap256_error_lsb tap256_error_lsb
        "ladder INL, worst of 33 boundaries, LSB" inl ladder_inl_lsb ladder_inl_lsb
        "INL, worst of 33 boundaries, LSB" inl inl_lsb inl_lsb
        "refp_amp offset, mV" symmetry refp_offset_mv refp_mv
        "refn_amp offset, mV" symmetry refn_offset_mv refn_mv
    } {
        set values [dict get [dict get [dict create inl $samples block $block symmetry $symmetry] $source] $name]
        set sigma [statistics::sigma $values]
        lassign [statistics::sigma_interval $sigma [llength $values]] lower upper
        set drawn [statistics::sigma [dict get $model $model_name]]
        row $label $corner [llength $values] [format %.3g $sigma] [format "%.3g to %.3g" $lower $upper] \
            [format %.3g $drawn] [format %.2f [expr {$drawn / $sigma}]] [expr {$drawn >= $lower && $drawn <= $upper ? "yes" : "no"}]
    }

    # INL OF THE SAMPLES IN THE MODEL'S DISTRIBUTION
    set inl [dict get $samples inl_lsb]
    set worst [model::signed_worst $inl]
    set share [expr {[statistics::percentile [dict get $model inl_lsb] [expr {abs($worst)}]] / 100.0}]
    set three [dict get $samples three_level_inl_lsb]
    lappend summary [format "| %s | %.3f | %.1f %% | %.3f | %.3f | %.3f | %.3f |" $corner $worst [expr {100 * $share}] \
        [expr {1.0 - $share ** 16}] [statistics::mean [lmap value $inl {expr {abs($value)}}]] \
        [statistics::mean [lmap value $three {expr {abs($value)}}]] \
        [statistics::mean [lmap value [dict get $model inl_lsb] {expr {abs($value)}}]]]

    # REFERENCE SYMMETRY
    # The symmetry row's own 20 samples, then every sample of the run
    foreach count [lsort -unique -integer [list 20 [llength $symmetry_folders]]] {
        set last [expr {$count - 1}]
        set sym [lrange [dict get $symmetry sym_mv] 0 $last]
        lappend reference [format "| %s | %d | %.3f | %.3f | %.3f | %.2f | %.2f | %.3f |" $corner $count \
            [statistics::mean $sym] [statistics::sigma $sym] [statistics::three_sigma $sym] [model::signed_worst $sym] \
            [statistics::sigma [lrange [dict get $symmetry refp_offset_mv] 0 $last]] \
            [statistics::sigma [lrange [dict get $symmetry refn_offset_mv] 0 $last]]]
    }
}

puts "Sigma over the transistor samples against the model's draw ($seeds seeds), with the chi-square 95 % interval of the samples' sigma"
puts ""
puts "| Quantity | Corner | Samples | Sigma, samples | 95 % interval | Sigma, model | Model / samples | Within |"
puts "|---|---|---|---|---|---|---|---|"
puts [join $rows \n]
puts ""
puts "Worst INL of the 16 samples in the model's distribution: the share of seeds within its magnitude, the chance"
puts "that the worst of 16 seeds reaches it, and the mean worst |INL| of the samples, of the samples with their"
puts "buffer offset spread linearly between 0.7, 1.5 and 2.3 V, and of the seeds"
puts ""
puts "| Corner | Worst of 16, LSB | Seeds within | Worst of 16 seeds beyond | Mean |INL|, samples | Same, three-level buffer | Mean |INL|, model |"
puts "|---|---|---|---|---|---|---|"
puts [join $summary \n]
puts ""
puts "Reference symmetry, VREFP + VREFN - 2 VCM in mV, over the symmetry row's 20 samples and over the whole run;"
puts "3 sigma is |mean| + 3 sigma"
puts ""
puts "| Corner | Samples | Mean | Sigma | 3 sigma | Worst | refp_amp offset sigma | refn_amp offset sigma |"
puts "|---|---|---|---|---|---|---|---|"
puts [join $reference \n]
