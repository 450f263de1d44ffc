# ORASIS leaf netlisting
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Write each leaf as a subcircuit named after its file
set top_is_subckt 1
set spiceprefix 1
set undo_type memory
