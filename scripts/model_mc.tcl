#!/usr/bin/env tclsh
# Usage: tclsh scripts/model_mc.tcl PARAMS OUT SEEDS, from the project's root.
source [file join [file dirname [file normalize [info script]]] model_measure.tcl]

lassign $argv params out seeds
if {$params eq "" || $out eq "" || ![string is integer -strict $seeds] || $seeds < 1} {
    puts stderr "usage: model_mc.tcl PARAMS OUT SEEDS"
    exit 1
}
if {![file exists $params]} {
    puts stderr "model_mc: no parameter file $params"
    exit 1
}
model::read_params $params

# ICARUS RUN
file mkdir [file dirname $out]
file delete -force $out
set binary [file rootname $out].vvp
if {[catch {exec iverilog -g2012 -o $binary -s dac10_model_mc -Pdac10_model_mc.SEEDS=$seeds \
        -DMODEL_PARAMS="[file normalize $params]" -DMODEL_MC_OUT="[file normalize $out]" \
        model/dac10_model.sv model/dac10_model_mc.sv 2>@1} message]} {
    puts stderr "model_mc: iverilog failed: $message"
    exit 1
}
if {[catch {exec vvp -n $binary 2>@1} output]} {
    puts stderr "model_mc: the model run failed: $output"
    exit 1
}

# CHECKS
# Every seed must have its line, and the summary must be complete.
set table [measure::read_table $out]
set count [llength [measure::column $table seed]]
if {$count != $seeds} {
    puts stderr "model_mc: $out has $count seeds, not $seeds"
    exit 1
}
foreach name {nominal_inl_lsb nominal_full_inl_lsb nominal_dnl_lsb inl_worst_lsb full_inl_worst_lsb dnl_worst_lsb
        yield_inl_2lsb_pct yield_inl_1lsb_pct} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value] || ![string is double -strict $value]} {
        puts stderr "model_mc: the model run printed no $name"
        exit 1
    }
}
puts $output
