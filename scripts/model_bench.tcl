#!/usr/bin/env tclsh
# Usage: tclsh scripts/model_bench.tcl, as a signoff command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR).
source [file join [file dirname [file normalize [info script]]] model_measure.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "model_bench: $name is not set"
        exit 1
    }
}
set root [pwd]
set folder $::env(SIGNOFF_DIR)
set lsb $model::lsb
set second_lsb [expr {0.4 / 1024}]
set started [clock milliseconds]

set compare_codes {0 1 2 31 32 33 63 64 65 127 128 129 191 255 256 257 319 383 447 511 512 513 575 639
    703 767 768 831 895 959 1022 1023}
set switch_codes {0 100 255 380 512 640 767 900 1023}
set check_code 557
set buffer_levels {}
for {set step 0} {$step <= 32} {incr step} {
    lappend buffer_levels [expr {0.7 + 0.05 * $step}]
}
set second_levels {}
for {set step 0} {$step <= 40} {incr step} {
    lappend second_levels [expr {1.25 + 0.0125 * $step}]
}

# SIMULATOR SET-UP
measure::spice_setup $folder

proc run_deck {name lines} {
    return [measure::run_deck model_bench $::folder $name [join $lines \n]]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc deck_head {title} {
    return [list $title ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
}

proc numbered {prefix count {first 0}} {
    set names {}
    for {set index $first} {$index < $first + $count} {incr index} {
        lappend names $prefix$index
    }
    return $names
}

# The ladder array's nets, as a subcircuit line wants them
proc ladder_controls {} {
    return [concat [numbered COL 32] [numbered COLB 32] [numbered ROW 32] [numbered ROWB 32]]
}

# Odd segments take the column lines in reverse, as the column decoder's inversion does
proc column_line {code} {
    set tap [expr {$code % 32}]
    expr {($code / 32) % 2 ? 31 - $tap : $tap}
}

proc tap_net {code} {
    return [string map {xdut. ""} [measure::tap_node $code]]
}

# Bias with its enable shifter, the outputs that a deck leaves unused each into its own diode
proc bias_lines {enable unused {second 0}} {
    set lines [list "xlsbias AVDD DVDD 0 $enable ENB ENB_B level_shift" [bias_line $second ENB ENB_B]]
    foreach net $unused {
        lappend lines "xdiode_[string tolower $net] $net $net 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0"
    }
    return $lines
}

# Instance lines wired by port name from the netlist, so that the same deck serves either range. RANGE
# and RANGE_B sit at AVDD level, high for the second range.
proc netlist_text {} {
    set fd [open $::env(SIGNOFF_NETLIST)]
    set text [read $fd]
    close $fd
    return $text
}

proc range_nets {second} {
    return [expr {$second ? {RANGE AVDD RANGE_B 0} : {RANGE 0 RANGE_B AVDD}}]
}

proc outbuf_line {second enable enable_b input output} {
    set wiring [dict create AVDD AVDD VSS 0 EN $enable EN_B $enable_b IBIAS IBUF VCM VCM INP $input INN $output OUT $output]
    set wiring [dict merge $wiring [range_nets $second]]
    set ports [model::subckt_ports [netlist_text] outbuf]
    return "xbuf [join [model::wire model_bench outbuf $ports $wiring]] outbuf"
}

proc bias_line {second enable enable_b} {
    set wiring [dict merge [dict create AVDD AVDD VSS 0 EN $enable EN_B $enable_b IREFP IREFP IREFN IREFN IBUF IBUF] \
        [range_nets $second]]
    set ports [model::subckt_ports [netlist_text] bias]
    return "xbias [join [model::wire model_bench bias $ports $wiring]] bias"
}

# LADDER RESISTANCES
# The extracted core alone and each fine segment alone, every piece at the level that it takes in the
# macro, so that each coarse strip and each fine unit position is read on its own.
set lines [deck_head "model: coarse segments of the extracted core and fine units by position"]
lappend lines "vavdd AVDD 0 {vdd}"
lappend lines "xcore AVDD 0 CTOP CBOT [numbered C 31 1] [numbered SEG 32] CBUS [lrepeat 32 0] [lrepeat 32 AVDD] ladder_core"
lappend lines "vcoretop CTOP_SOURCE 0 2.3" "rcoretop CTOP_SOURCE CTOP 10"
lappend lines "vcorebot CBOT_SOURCE 0 0.7" "rcorebot CBOT_SOURCE CBOT 10"
set fine_controls "[lrepeat 32 0] [lrepeat 32 AVDD]"
for {set segment 0} {$segment < 32} {incr segment} {
    set bottom [expr {0.7 + 0.05 * $segment}]
    lappend lines "xfine$segment AVDD 0 FB$segment FT$segment FSEG$segment $fine_controls fine_segment"
    lappend lines "vfinebot$segment FBS$segment 0 [format %.4f $bottom]" "rfinebot$segment FBS$segment FB$segment 1"
    lappend lines "vfinetop$segment FTS$segment 0 [format %.4f [expr {$bottom + 0.05}]]" "rfinetop$segment FTS$segment FT$segment 1"
}
lappend lines ".options rshunt=1e12" ".control" "op"
lappend lines "let core_0 = i(vcoretop)" "print core_0"
set core_nodes [concat CBOT [numbered C 31 1] CTOP]
set index 1
foreach node $core_nodes {
    lappend lines "let core_$index = v($node)" "print core_$index"
    incr index
}
for {set segment 0} {$segment < 32} {incr segment} {
    lappend lines "let current_$segment = i(vfinetop$segment)" "print current_$segment"
    set nodes [concat FB$segment [lmap tap [numbered t 31 1] {set tap xfine$segment.$tap}] FT$segment]
    set index 0
    foreach node $nodes {
        lappend lines "let fine${segment}_$index = v($node)" "print fine${segment}_$index"
        incr index
    }
}
lappend lines ".endc" ".end"
set log [run_deck ladder $lines]
set core [measure::indexed $log core 34]
set segment_r [model::pieces [lrange $core 1 end] [lindex $core 0]]
set currents [measure::indexed $log current 32]
set unit_r {}
for {set segment 0} {$segment < 32} {incr segment} {
    lappend unit_r [model::pieces [measure::indexed $log fine$segment 33] [lindex $currents $segment]]
}

# SWITCH RESISTANCE
# The whole array with one tap selected at a time and 1 Meg from BUS to ground, so that a few
# microamperes flow through the column and row switches in series.
set lines [deck_head "model: tap switch resistance at [llength $switch_codes] codes"]
lappend lines "vavdd AVDD 0 {vdd}"
lappend lines ".include $root/spice/ladder_array.spice"
lappend lines "xladder AVDD 0 VREFP VMID VREFN BUS [ladder_controls] ladder_array"
lappend lines "vladdertop TOP_SOURCE 0 2.3" "rladdertop TOP_SOURCE VREFP 10"
lappend lines "vladderbot BOT_SOURCE 0 0.7" "rladderbot BOT_SOURCE VREFN 10"
lappend lines "rload BUS 0 1Meg"
for {set line 0} {$line < 32} {incr line} {
    lappend lines "vcol$line COL$line 0 0" "vcolb$line COLB$line 0 {vdd}"
    lappend lines "vrow$line ROW$line 0 0" "vrowb$line ROWB$line 0 {vdd}"
}
lappend lines ".options rshunt=1e12" ".control"
set index 0
foreach code $switch_codes {
    set column [column_line $code]
    set row [expr {$code / 32}]
    lappend lines "alter vcol$column dc = $::env(SIGNOFF_VDD)" "alter vcolb$column dc = 0"
    lappend lines "alter vrow$row dc = $::env(SIGNOFF_VDD)" "alter vrowb$row dc = 0"
    lappend lines "op"
    lappend lines "let tap_$index = v([tap_net $code])" "print tap_$index"
    lappend lines "let bus_$index = v(bus)" "print bus_$index"
    lappend lines "alter vcol$column dc = 0" "alter vcolb$column dc = $::env(SIGNOFF_VDD)"
    lappend lines "alter vrow$row dc = 0" "alter vrowb$row dc = $::env(SIGNOFF_VDD)"
    incr index
}
lappend lines ".endc" ".end"
set log [run_deck switch $lines]
set count [llength $switch_codes]
set switch_v [measure::indexed $log tap $count]
set switch_r {}
foreach vtap $switch_v vbus [measure::indexed $log bus $count] {
    lappend switch_r [model::switch_resistance $vtap $vbus [expr {$vbus / 1e6}]]
}
set fd [open [file join $folder switch_r.txt] w]
puts $fd "code vtap_v r_ohm"
foreach code $switch_codes vtap $switch_v ohms $switch_r {
    puts $fd [format "%d %.6f %.3f" $code $vtap $ohms]
}
close $fd

# MACRO TAPS
# One operating point of the macro gives every tap, since no current flows through the selected switches
# at DC. The output at each compared code is then the buffer alone at that tap, as in the linearity benches.
set log [run_deck macro [split [measure::macro_taps_deck \
    "model: macro operating point at code $check_code, with every fine tap" $check_code] \n]]
set taps [measure::macro_taps [file join $folder taps.raw]]
lassign [measure::indexed $log macro 2] macro_check macro_vrefp
set macro_vrefn [lindex $taps 0]

# BUFFER OFFSET, RANGE AND TRANSFER
# The buffer with its own bias in unity gain at every 50 mV of the range, at two levels beyond each rail
# of it for the output range, at the taps of the compared codes and at the check code's tap.
set range_levels [list 0.1 [expr {$::env(SIGNOFF_VDD) - 0.1}]]
set tap_levels [lmap code [concat $compare_codes $check_code] {lindex $taps $code}]
set levels [concat $buffer_levels $range_levels $tap_levels]
set log [run_deck buffer [split [measure::buffer_deck "model: outbuf offset, output range and transfer at the taps" $levels] \n]]
set count [llength $levels]
set inputs [measure::indexed $log in $count]
set outputs [measure::indexed $log out $count]
set grid [llength $buffer_levels]
set buffer_offset {}
foreach input [lrange $inputs 0 $grid-1] output [lrange $outputs 0 $grid-1] {
    lappend buffer_offset [expr {$output - $input}]
}
lassign [lrange $outputs $grid $grid+1] out_min out_max
set macro_out [lrange $outputs $grid+2 end-1]

# The buffer alone must give the macro's own output at the check code.
set compose_error [expr {([lindex $outputs end] - $macro_check) / $lsb}]
if {abs($compose_error) > 0.05} {
    error "model_bench: the buffer alone gives [format %.5f [lindex $outputs end]] V at code $check_code\
        against the macro's [format %.5f $macro_check] V"
}

# BUFFER DYNAMICS
# Bias enable, then buffer enable at 0.7 V, a step to 2.3 V and back, then buffer disable.
set dvdd $::env(SIGNOFF_DVDD)
set lines [deck_head "model: bias start, buffer start, slew and settling"]
lappend lines ".include $root/benches/common/supplies.spice"
lappend lines "venbias DBIAS_SOURCE 0 pulse(0 $dvdd 100n 1n 1n 1 2)" "renbias DBIAS_SOURCE DBIAS 1k"
lappend lines {*}[bias_lines DBIAS {IREFP IREFN}]
lappend lines "venbuf DBUF_SOURCE 0 pulse(0 $dvdd 1u 1n 1n 8u 20u)" "renbuf DBUF_SOURCE DBUF 1k"
lappend lines "xlsbuf AVDD DVDD 0 DBUF EN EN_B level_shift"
lappend lines "vsource SOURCE 0 pulse(0.7 2.3 4u 1n 1n 3u 20u)" "rsource SOURCE BUS 5k" "cbus BUS 0 1.2p"
lappend lines "xbuf AVDD 0 EN EN_B 0 AVDD IBUF VCM BUS VOUT VOUT outbuf" "cload VOUT 0 5p"
lappend lines ".options rshunt=1e12" ".control" "set wr_vecnames" "set wr_singlescale"
lappend lines "save vout bus irefp" "tran 1n 11u" "wrdata buffer_tran.txt v(vout) v(bus) v(irefp)" ".endc" ".end"
run_deck buffer_tran $lines
set table [measure::read_table [file join $folder buffer_tran.txt]]
set times [measure::column $table time]
set vout [measure::column $table v(vout)]
set irefp [measure::column $table v(irefp)]
set bias_final [measure::value_at $times $irefp 0.95e-6]
set t_bias [model::settling $times $irefp 100e-9 0.95e-6 [expr {0.01 * abs($bias_final)}]]
set t_buffer [model::settling $times $vout 1e-6 3.9e-6 $lsb]
set slew_up [model::slew $times $vout 4e-6 0.7 2.3]
set slew_down [model::slew $times $vout 7e-6 2.3 0.7]
set tau_up [model::tail_tau $times $vout 4e-6 6.9e-6 1.6]
set tau_down [model::tail_tau $times $vout 7e-6 8.9e-6 -1.6]
set t_off [expr {[model::crossing $times $vout 9e-6 0.1] - 9e-6}]

# REFERENCE LOOP
# Bias, both reference amplifiers and the ladder array with the tap of code 256 selected. The operating
# point gives each amplifier's offset in its loop. The run then enables the references and dumps 1.9 pC
# into BUS through 1.2 pF, as a full-scale falling step of the code does.
set select 256
set controls {}
for {set line 0} {$line < 32} {incr line} {
    lappend controls [expr {$line == [column_line $select] ? "AVDD" : "0"}]
}
for {set line 0} {$line < 32} {incr line} {
    lappend controls [expr {$line == [column_line $select] ? "0" : "AVDD"}]
}
for {set line 0} {$line < 32} {incr line} {
    lappend controls [expr {$line == $select / 32 ? "AVDD" : "0"}]
}
for {set line 0} {$line < 32} {incr line} {
    lappend controls [expr {$line == $select / 32 ? "0" : "AVDD"}]
}
set lines [deck_head "model: reference loop offsets, start and recovery"]
lappend lines ".include $root/benches/common/supplies.spice"
lappend lines "venbias DBIAS_SOURCE 0 dc $dvdd pulse(0 $dvdd 100n 1n 1n 1 2)" "renbias DBIAS_SOURCE DBIAS 1k"
lappend lines {*}[bias_lines DBIAS IBUF]
lappend lines "venref DREF_SOURCE 0 dc $dvdd pulse(0 $dvdd 300n 1n 1n 1 2)" "renref DREF_SOURCE DREF 1k"
lappend lines "xlsref AVDD DVDD 0 DREF ENR ENR_B level_shift"
lappend lines "xrefp AVDD 0 ENR ENR_B IREFP VREFIN VREFP VREFP refp_amp"
lappend lines "xrefn AVDD 0 ENR ENR_B IREFN VCM VMID VREFN refn_amp"
lappend lines ".include $root/spice/ladder_array.spice"
lappend lines "xladder AVDD 0 VREFP VMID VREFN BUS $controls ladder_array"
lappend lines "cbus BUS 0 0.1p" "cvrefp VREFP 0 50f" "cvrefn VREFN 0 50f" "cvmid VMID 0 50f"
lappend lines "vkick KICK_SOURCE 0 dc 1.6 pulse(1.6 0 3.5u 1n 1n 1 2)" "rkick KICK_SOURCE KICK 100"
lappend lines "xkick BUS KICK sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5 MF=1"
lappend lines ".options rshunt=1e12" ".control"
lappend lines "op" "let loop_0 = v(vrefp) - v(vrefin)" "print loop_0" "let loop_1 = v(vmid) - v(vcm)" "print loop_1"
lappend lines "let loop_2 = v(vrefp)" "print loop_2" "let loop_3 = v(vrefn)" "print loop_3"
lappend lines "destroy all" "set wr_vecnames" "set wr_singlescale"
lappend lines "save vrefp vrefn [tap_net $select]"
lappend lines "tran 1n 5.5u" "wrdata reference_tran.txt v(vrefp) v(vrefn) v([tap_net $select])" ".endc" ".end"
set log [run_deck reference $lines]
lassign [measure::indexed $log loop 4] refp_offset refn_offset loop_vrefp loop_vrefn
set table [measure::read_table [file join $folder reference_tran.txt]]
set times [measure::column $table time]
set ref_p [measure::column $table v(vrefp)]
set ref_n [measure::column $table v(vrefn)]
set ref_tap [measure::column $table v([tap_net $select])]
set t_ref 0.0
foreach wave [list $ref_p $ref_n] {
    set time [model::settling $times $wave 300e-9 3.45e-6 $lsb]
    if {$time > $t_ref} {
        set t_ref $time
    }
}
lassign [model::recovery $times $ref_tap 3.5e-6 5.49e-6] kick tau_recovery
set kick_ratio [expr {abs($kick) / 1.6}]

# SECOND RANGE: REFERENCE LOOP
# The same loop with the range divider ahead of refp_amp and RANGE high. Its operating point gives the
# divider's ratio between the pins, the current that it draws from each pin through its 100 Ohm source
# and each amplifier's offset at the second range's levels. The kick is a full-scale falling step of the second
# range, 0.4 V through the same 1.2 pF.
set divider_ports [model::subckt_ports [netlist_text] range_divider]
set wiring [dict create AVDD AVDD VSS 0 EN ENR EN_B ENR_B RANGE AVDD RANGE_B 0 VREFIN VREFIN VCM VCM OUT REFSEL]
set lines [deck_head "model: reference loop in the second range, offsets, divider, start and recovery"]
lappend lines ".include $root/benches/common/supplies.spice"
lappend lines "venbias DBIAS_SOURCE 0 dc $dvdd pulse(0 $dvdd 100n 1n 1n 1 2)" "renbias DBIAS_SOURCE DBIAS 1k"
lappend lines {*}[bias_lines DBIAS IBUF 1]
lappend lines "venref DREF_SOURCE 0 dc $dvdd pulse(0 $dvdd 300n 1n 1n 1 2)" "renref DREF_SOURCE DREF 1k"
lappend lines "xlsref AVDD DVDD 0 DREF ENR ENR_B level_shift"
lappend lines "xdivider [join [model::wire model_bench range_divider $divider_ports $wiring]] range_divider"
lappend lines "xrefp AVDD 0 ENR ENR_B IREFP REFSEL VREFP VREFP refp_amp"
lappend lines "xrefn AVDD 0 ENR ENR_B IREFN VCM VMID VREFN refn_amp"
lappend lines ".include $root/spice/ladder_array.spice"
lappend lines "xladder AVDD 0 VREFP VMID VREFN BUS $controls ladder_array"
lappend lines "cbus BUS 0 0.1p" "cvrefp VREFP 0 50f" "cvrefn VREFN 0 50f" "cvmid VMID 0 50f"
lappend lines "vkick KICK_SOURCE 0 dc 0.4 pulse(0.4 0 3.5u 1n 1n 1 2)" "rkick KICK_SOURCE KICK 100"
lappend lines "xkick BUS KICK sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5 MF=1"
lappend lines ".options rshunt=1e12" ".control" "op"
set probes {v(refsel) v(vrefin) v(vcm) -i(vrefin_source) -i(vvcm_source) v(vrefp)-v(refsel) v(vmid)-v(vcm) v(vrefp)
    v(vrefn)}
set index 0
foreach probe $probes {
    lappend lines "let loop_$index = $probe" "print loop_$index"
    incr index
}
lappend lines "destroy all" "set wr_vecnames" "set wr_singlescale"
lappend lines "save vrefp vrefn [tap_net $select]"
lappend lines "tran 1n 5.5u" "wrdata second_reference_tran.txt v(vrefp) v(vrefn) v([tap_net $select])" ".endc" ".end"
set log [run_deck second_reference $lines]
lassign [measure::indexed $log loop [llength $probes]] loop_tap loop_vrefin loop_vcm vrefin_current vcm_current \
    refp_range_offset refn_range_offset loop_range_vrefp loop_range_vrefn
if {$vrefin_current <= 0} {
    error "model_bench: the range divider draws no current from VREFIN with RANGE high"
}
set range_ratio [expr {($loop_tap - $loop_vcm) / ($loop_vrefin - $loop_vcm)}]
set table [measure::read_table [file join $folder second_reference_tran.txt]]
set times [measure::column $table time]
set ref_tap [measure::column $table v([tap_net $select])]
set t_ref_range 0.0
foreach name {v(vrefp) v(vrefn)} {
    set time [model::settling $times [measure::column $table $name] 300e-9 3.45e-6 $second_lsb]
    if {$time > $t_ref_range} {
        set t_ref_range $time
    }
}
lassign [model::recovery $times $ref_tap 3.5e-6 5.49e-6] kick tau_recovery_range
set kick_range_ratio [expr {abs($kick) / 0.4}]

# SECOND RANGE: MACRO TAPS
# The macro solved once more with EN_RANGE high gives the second range's taps, and its references and
# divider as a check of the loop's.
set analog [file join $root spice dac10_analog.spice]
set fd [open $analog]
set analog_text [read $fd]
close $fd
if {"EN_RANGE" ni [model::subckt_ports $analog_text dac10_analog] || "RANGE" ni [model::subckt_ports [netlist_text] outbuf]} {
    error "model_bench: the macro has no EN_RANGE or outbuf no RANGE, so there is no second range to measure"
}
set refp_ports [model::subckt_ports [netlist_text] refp_amp]
set refp_nets [model::instance_nodes $analog_text xrefp]
if {[llength $refp_nets] != [llength $refp_ports]} {
    error "model_bench: xrefp has [llength $refp_nets] nets for refp_amp's [llength $refp_ports] ports"
}
set divider_tap [lindex $refp_nets [lsearch -exact $refp_ports INP]]
if {[string equal -nocase $divider_tap VREFIN]} {
    error "model_bench: refp_amp's input is VREFIN itself, so the bench finds no divider tap"
}
set wiring [dict create AVDD AVDD DVDD DVDD VSS 0 VREFIN VREFIN VCM VCM EN_BIAS EN EN_REF EN EN_BUF EN \
    EN_RANGE RANGE VOUT VOUT]
for {set bit 0} {$bit < 10} {incr bit} {
    dict set wiring CODE$bit CODE$bit
}
set nets [model::wire model_bench dac10_analog [model::subckt_ports $analog_text dac10_analog] $wiring]
set lines [list "model: macro operating point at code $check_code in the second range, with every fine tap"]
lappend lines ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" ".include $analog"
lappend lines ".include $root/benches/common/macro_bench.spice" ".include $root/benches/common/code_bits.spice"
lappend lines "vcode CODE_VALUE 0 $check_code"
lappend lines "ven_source EN_SOURCE 0 {dvdd}" "ren EN_SOURCE EN 1k"
lappend lines "vrange_source RANGE_SOURCE 0 {dvdd}" "rrange RANGE_SOURCE RANGE 1k"
lappend lines "xdut [join $nets] dac10_analog"
lappend lines ".options rshunt=1e12" ".control" "op"
set probes [list v(vout) v(xdut.vrefp) v(xdut.vmid) v(vrefin) v(vcm) v(xdut.[string tolower $divider_tap])]
set index 0
foreach probe $probes {
    lappend lines "let second_$index = $probe" "print second_$index"
    incr index
}
lappend lines "set filetype=ascii" "write second_taps.raw" ".endc" ".end"
set log [run_deck second_macro $lines]
set second_taps [measure::macro_taps [file join $folder second_taps.raw]]
lassign [measure::indexed $log second [llength $probes]] second_check second_vrefp second_vmid \
    second_vrefin second_vcm second_tap
set second_ratio [expr {($second_tap - $second_vcm) / ($second_vrefin - $second_vcm)}]

# SECOND RANGE: BUFFER
# The buffer alone in its second-range mode, NMOS pair with the whole tail, every 12.5 mV from 1.25 to
# 1.75 V and at the second range's taps of the compared codes and of the check code.
set levels [concat $second_levels [lmap code [concat $compare_codes $check_code] {lindex $second_taps $code}]]
set log [run_deck second_buffer [split [measure::buffer_deck \
    "model: outbuf in the second range, offset and transfer at the taps" $levels 1] \n]]
set count [llength $levels]
set inputs [measure::indexed $log in $count]
set outputs [measure::indexed $log out $count]
set grid [llength $second_levels]
set second_offset {}
foreach input [lrange $inputs 0 $grid-1] output [lrange $outputs 0 $grid-1] {
    lappend second_offset [expr {$output - $input}]
}
set second_out [lrange $outputs $grid end-1]
set compose_range_error [expr {([lindex $outputs end] - $second_check) / $second_lsb}]
if {abs($compose_range_error) > 0.05} {
    error "model_bench: in the second range the buffer alone gives [format %.6f [lindex $outputs end]] V at code\
        $check_code against the macro's [format %.6f $second_check] V"
}

# SECOND RANGE: BUFFER DYNAMICS
# A step across the second range, 1.3 to 1.7 V and back, on the buffer in its second-range mode. The bias
# start, the buffer's start and its fall when disabled are the first range's.
set lines [deck_head "model: buffer slew and settling in the second range"]
lappend lines ".include $root/benches/common/supplies.spice"
lappend lines "xlsen AVDD DVDD 0 DVDD EN EN_B level_shift" [bias_line 1 EN EN_B]
foreach net {IREFP IREFN} {
    lappend lines "xdiode_[string tolower $net] $net $net 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0"
}
lappend lines "vsource SOURCE 0 pulse(1.3 1.7 1u 1n 1n 3u 20u)" "rsource SOURCE BUS 5k" "cbus BUS 0 1.2p"
lappend lines [outbuf_line 1 EN EN_B BUS VOUT] "cload VOUT 0 5p"
lappend lines ".options rshunt=1e12" ".control" "set wr_vecnames" "set wr_singlescale"
lappend lines "save vout" "tran 1n 7u" "wrdata second_tran.txt v(vout)" ".endc" ".end"
run_deck second_tran $lines
set table [measure::read_table [file join $folder second_tran.txt]]
set times [measure::column $table time]
set vout [measure::column $table v(vout)]
set second_slew_up [model::slew $times $vout 1e-6 1.3 1.7]
set second_slew_down [model::slew $times $vout 4e-6 1.7 1.3]
set second_tau_up [model::tail_tau $times $vout 1e-6 3.9e-6 0.4]
set second_tau_down [model::tail_tau $times $vout 4e-6 6.9e-6 -0.4]

# PARAMETER FILE
set sigmas [model::read_params [file join $root model sigmas.txt]]
set values [list temp_c $::env(SIGNOFF_TEMP) vdd_v $::env(SIGNOFF_VDD) vrefin_v 2.3 vcm_v 1.5]
lappend values refp_offset_v $refp_offset refn_offset_v $refn_offset
lappend values "# LADDER" {}
foreach ohms $segment_r index [numbered "" 32] {
    lappend values segment_r_ohm_$index $ohms
}
foreach row $unit_r segment [numbered "" 32] {
    foreach ohms $row position [numbered "" 32] {
        lappend values unit_r_ohm_${segment}_$position $ohms
    }
}
lappend values "# TAP SWITCHES AND BUS" {}
foreach vtap $switch_v ohms $switch_r index [numbered "" [llength $switch_codes]] {
    lappend values switch_v_$index $vtap switch_r_ohm_$index $ohms
}
# The BUS capacitance is the estimate that the buffer and linearity decks load BUS with.
lappend values bus_c_f 1.2e-12
lappend values "# BUFFER" {}
foreach level $buffer_levels offset $buffer_offset index [numbered "" [llength $buffer_levels]] {
    lappend values buffer_v_$index $level buffer_offset_v_$index $offset
}
lappend values out_min_v $out_min out_max_v $out_max
lappend values slew_up_v_per_ns [expr {$slew_up * 1e-9}] slew_down_v_per_ns [expr {$slew_down * 1e-9}]
lappend values tau_buffer_ns [expr {1e9 * max($tau_up, $tau_down)}]
lappend values "# TIMING" {}
lappend values kick_ratio $kick_ratio tau_recovery_ns [expr {1e9 * $tau_recovery}]
lappend values t_bias_ns [expr {1e9 * $t_bias}] t_ref_ns [expr {1e9 * $t_ref}]
lappend values t_buffer_ns [expr {1e9 * $t_buffer}] t_off_ns [expr {1e9 * $t_off}]
lappend values "# SECOND RANGE" {}
lappend values range_ratio $range_ratio range_vrefin_current_a $vrefin_current range_vcm_current_a $vcm_current
# The pins' source resistance is the macro benches' own 100 Ohm.
lappend values source_r_ohm 100
lappend values refp_range_offset_v $refp_range_offset refn_range_offset_v $refn_range_offset
foreach level $second_levels offset $second_offset index [numbered "" [llength $second_levels]] {
    lappend values buffer_range_v_$index $level buffer_range_offset_v_$index $offset
}
lappend values slew_range_up_v_per_ns [expr {$second_slew_up * 1e-9}] slew_range_down_v_per_ns [expr {$second_slew_down * 1e-9}]
lappend values tau_buffer_range_ns [expr {1e9 * max($second_tau_up, $second_tau_down)}]
lappend values t_ref_range_ns [expr {1e9 * $t_ref_range}] kick_range_ratio $kick_range_ratio
lappend values tau_recovery_range_ns [expr {1e9 * $tau_recovery_range}]
lappend values "# MISMATCH (model/sigmas.txt)" {}
foreach name {sigma_segment_rel sigma_unit_rel sigma_refp_v sigma_refn_v sigma_buffer_low_v sigma_buffer_mid_v sigma_buffer_high_v
        rho_buffer_low_mid rho_buffer_low_high rho_buffer_mid_high} {
    if {![dict exists $sigmas $name]} {
        error "model_bench: model/sigmas.txt has no $name"
    }
    lappend values $name [dict get $sigmas $name]
}
set params [file join $folder params.txt]
model::write_params $params "Generated by scripts/model_bench.tcl at corner $::env(SIGNOFF_CORNER) (make model-params); do not edit." $values
set blocks_done [clock milliseconds]

# MODEL IN ICARUS
set fd [open [file join $folder codes.txt] w]
puts $fd [join $compare_codes \n]
close $fd
set binary [file join $folder model.vvp]
if {[catch {exec iverilog -g2012 -o $binary -s dac10_model_tb \
        -DMODEL_PARAMS="$params" \
        [file join $root model dac10_model.sv] [file join $root model dac10_model_tb.sv] 2>@1} message]} {
    error "model_bench: iverilog failed: $message"
}
set model_log [file join $folder model.log]
if {[catch {exec vvp -n $binary +codes=[file join $folder codes.txt] > $model_log 2>@1} message]} {
    error "model_bench: the model run failed: $message"
}
set model_out [measure::indexed $model_log model [llength $compare_codes]]
set static_out [measure::indexed $model_log static 1024]
set second_log [file join $folder model_second.log]
if {[catch {exec vvp -n $binary +codes=[file join $folder codes.txt] +range=1 > $second_log 2>@1} message]} {
    error "model_bench: the model run in the second range failed: $message"
}
set second_model [measure::indexed $second_log model [llength $compare_codes]]
set second_static [measure::indexed $second_log static 1024]

# FIGURES
lassign [model::worst_error $compare_codes $model_out $macro_out] err_lsb err_code
figure err_lsb $err_lsb
figure err_code $err_code
set static_compare [lmap code $compare_codes {lindex $static_out $code}]
figure compose_error_lsb $compose_error
figure static_err_lsb [lindex [model::worst_error $compare_codes $static_compare $macro_out] 0]
lassign [measure::extremes [measure::dnl $static_out]] high low
figure model_dnl_lsb [model::signed_worst [list $high $low]]
set all_codes {}
for {set code 0} {$code < 1024} {incr code} {
    lappend all_codes $code
}
figure model_inl_lsb [model::signed_worst [measure::inl $all_codes $static_out]]
lassign [measure::extremes $segment_r] high low
figure segment_r_max_ohm $high
figure segment_r_min_ohm $low
lassign [measure::extremes [concat {*}$unit_r]] high low
figure unit_r_max_ohm $high
figure unit_r_min_ohm $low
lassign [measure::extremes $switch_r] high low
figure switch_r_max_ohm $high
figure refp_offset_mv [expr {1000 * $refp_offset}]
figure refn_offset_mv [expr {1000 * $refn_offset}]
figure vrefp_err_mv [expr {1000 * ($loop_vrefp - $macro_vrefp)}]
figure vrefn_err_mv [expr {1000 * ($loop_vrefn - $macro_vrefn)}]

# SECOND RANGE FIGURES
# In the second range's LSB, 0.390625 mV
lassign [model::worst_error $compare_codes $second_model $second_out $second_lsb] err_range_lsb err_range_code
figure err_range_lsb $err_range_lsb
figure err_range_code $err_range_code
figure compose_range_error_lsb $compose_range_error
set static_compare [lmap code $compare_codes {lindex $second_static $code}]
figure static_err_range_lsb [lindex [model::worst_error $compare_codes $static_compare $second_out $second_lsb] 0]
lassign [measure::extremes [measure::dnl $second_static]] high low
figure model_range_dnl_lsb [model::signed_worst [list $high $low]]
figure model_range_inl_lsb [model::signed_worst [measure::inl $all_codes $second_static]]
figure range_ratio $range_ratio
figure range_ratio_macro $second_ratio
figure range_vrefin_current_ua [expr {1e6 * $vrefin_current}]
figure range_vcm_current_ua [expr {1e6 * $vcm_current}]
figure refp_range_offset_mv [expr {1000 * $refp_range_offset}]
figure refn_range_offset_mv [expr {1000 * $refn_range_offset}]
figure vrefp_range_v $second_vrefp
figure vrefn_range_v [lindex $second_taps 0]
figure vrefp_range_err_mv [expr {1000 * ($loop_range_vrefp - $second_vrefp)}]
figure vrefn_range_err_mv [expr {1000 * ($loop_range_vrefn - [lindex $second_taps 0])}]
figure t_ref_range_ns [expr {1e9 * $t_ref_range}]
figure kick_range_ratio $kick_range_ratio
lassign [measure::extremes $second_offset] high low
figure buffer_range_offset_max_mv [expr {1000 * $high}]
figure buffer_range_offset_min_mv [expr {1000 * $low}]
figure slew_range_up_v_per_us [expr {1e-6 * $second_slew_up}]
figure slew_range_down_v_per_us [expr {1e-6 * $second_slew_down}]
figure tau_buffer_range_ns [expr {1e9 * max($second_tau_up, $second_tau_down)}]
figure blocks_s [expr {($blocks_done - $started) / 1000.0}]
figure wall_s [expr {([clock milliseconds] - $started) / 1000.0}]
