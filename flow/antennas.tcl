# ============================================================================
# antennas.tcl -- antenna check of the routed rail_ctrl
# ============================================================================

read_db $::env(ROUTED_DB)
puts "antenna.nets = [check_antennas]"
