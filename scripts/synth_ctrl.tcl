# Synthesis of the sequencer onto the kit's standard cells, for the supply bench
yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $root/build/ctrl/bessel_ctrl.v

# Cells the mapper must not pick: those the Liberty marks dont_use and those of the kit's flow.
# The RTL instantiates the clock gate sg13g2_lgcp_1 itself, so that one instance is kept.
set dont_use {sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_sighold sg13g2_dfrbp_2}
set handle [open $liberty]
set cell ""
while {[gets $handle line] >= 0} {
    if {[regexp {^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $line -> name]} {
        set cell $name
    } elseif {[regexp {dont_use\s*:\s*true} $line] && $cell ne "" && [lsearch $dont_use $cell] < 0} {
        lappend dont_use $cell
    }
}
close $handle
set dont_use_args {}
foreach cell $dont_use {
    lappend dont_use_args -dont_use $cell
}

# Read
read_liberty -lib $liberty
read_slang $root/rtl/bessel_ctrl.sv --top bessel_ctrl
hierarchy -check -top bessel_ctrl

# Map
synth -top bessel_ctrl -flatten
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
opt_clean

# Constants through tie cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
check -assert
foreach cell $dont_use {
    if {$cell eq "sg13g2_lgcp_1"} {
        select -assert-count 1 t:$cell
    } else {
        select -assert-none t:$cell
    }
}

# Write
file mkdir [file dirname $out]
write_verilog -noattr -noexpr -nohex -nodec $out.tmp
file rename -force $out.tmp $out
tee -o $root/build/ctrl/stat.txt stat -liberty $liberty
