# Sequencer simulation sources

namespace eval sequencer {
    # RTL of decim_seq with the simulation models of its kept delay and driver cells
    variable sources {rtl/decim_seq.sv rtl/seq_core.sv rtl/seq_phases.sv tb/seq_dly_model.sv tb/seq_buf_model.sv}
}

# Return the sources as paths under a project root
proc sequencer::paths {root} {
    variable sources
    return [lmap name $sources {file join $root $name}]
}
