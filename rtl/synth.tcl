# Controller synthesis to ASAP7

yosys -import

set rtl_dir [file dirname [file normalize [info script]]]
set work $::env(SYNTH_WORK)
set libs [lsort [glob $work/lib/*.lib]]
set seq_lib [lindex [lsearch -all -inline $libs *SEQ*] 0]

# Elaborate and synthesise generic cells
read_slang {*}[lsort [glob $rtl_dir/*.sv]] --top roavel_ctrl
hierarchy -check -top roavel_ctrl
synth -top roavel_ctrl -flatten
tee -o $work/generic_stat.txt stat

# Refuse any inferred latch
select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_*

# Map to the kit cells
# Latch, clock-gate and scan cells stay out of the mapping, as in the kit's own flow.
set dont_use {DHL* DLL* ICG* SDF* *x1p*_ASAP7* *xp*_ASAP7*}
set dont_use_args {}
foreach pattern $dont_use {
    lappend dont_use_args -dont_use $pattern
}
foreach lib $libs {
    read_liberty -lib $lib
}
dfflibmap -liberty $seq_lib {*}$dont_use_args
set abc_args {}
foreach lib $libs {
    lappend abc_args -liberty $lib
}
abc {*}$abc_args {*}$dont_use_args
hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
opt_clean -purge
check -assert

# Report and write the netlist
set stat_args {}
foreach lib $libs {
    lappend stat_args -liberty $lib
}
tee -o $work/mapped_stat.txt stat {*}$stat_args
tee -q -o $work/mapped_stat.json stat -json {*}$stat_args
write_verilog -noattr $work/roavel_ctrl_mapped.v
