# stock ORFS synthesis, one ABC process per run
yosys -import

# Yosys keeps its own yosys-abc alive between ABC runs and waits on a pipe for its prompt, and a
# lost prompt hung synthesis in CI. For any other ABC executable it starts a fresh process per run
# and reads it to the end, so ABC is named through a wrapper.
scratchpad -set abc.exe [file join [file dirname [file normalize [info script]]] refresh_abc.tcl]

source $::env(SCRIPTS_DIR)/synth.tcl
