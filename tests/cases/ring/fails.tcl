# ---------------------------------------------------------------------------
# fails.tcl
# Chain script that stops with an error
# ---------------------------------------------------------------------------
puts "tact_ring error ring inv_1 at $ring_corner: made-up failure"
exit 1
