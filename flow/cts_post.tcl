# ==============================================================================
# cts_post.tcl    DAC enable registers clocked from the clk pin
# ==============================================================================
# Every DAC enable, and flash_en and sar_en, is due 1.3 ns after the edge at
# the clk pin. At the slow corner a clkbuf_16 takes 0.3 ns of that and a
# reset flip-flop about 1.0 ns, so those 23 registers leave the tree and hang
# on the pin net. The other registers keep the tree, which clocks them about
# 0.7 ns later.

set block  [ord::get_db_block]
set pin    [[$block findBTerm clk] getNet]
set moved  {}

# ------------------------------------------------------------------ enable registers
foreach bterm [$block getBTerms] {
    if {![regexp {^(hi|lo)\[\d+\]$|^dum$|^flash_en$|^sar_en$} [$bterm getName]]} {
        continue
    }
    set drivers {}
    foreach iterm [[$bterm getNet] getITerms] {
        if {[$iterm isOutputSignal]} {
            lappend drivers [$iterm getInst]
        }
    }
    if {[llength $drivers] != 1 || ![[[lindex $drivers 0] getMaster] isSequential]} {
        error "[$bterm getName] is not driven by one register alone"
    }
    lappend moved [lindex $drivers 0]
}

# A merged or buffered enable would leave a count other than 23
if {[llength $moved] != 23} {
    error "found [llength $moved] enable registers, not 23"
}

# ------------------------------------------------------------------ move
foreach register $moved {
    set clock [$register findITerm CLK]
    $clock disconnect
    $clock connect $pin
}
puts "cts_post: [llength $moved] enable registers clocked from the clk pin"

# ------------------------------------------------------------------ repair
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
