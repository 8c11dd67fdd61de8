# ---------------------------------------------------------------------------
# garbled.tcl
# Chain script whose result line is garbled
# ---------------------------------------------------------------------------
puts "tact_ring arc inv_1 -"
puts "tact_ring stage inv_1 rise 1 rise fall 25.9x 21.3 17.4 3.2 25.9"
puts "tact_ring done"
