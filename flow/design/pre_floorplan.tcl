# The cells the Verilog instantiates by name (one of every library cell) stay as they are there:
# no resizing, buffering around or removal by the repair steps. Their supply pins are
# connected first: global_connect skips instances marked dont_touch. The flip-flops are
# left out: clock tree synthesis must reconnect their clock pins, and they have no other
# size to be swapped for, nor are they removed.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set keep [get_cells keep_* -filter "ref_name != cr_dfrbp_1"]
puts "dont_touch on [llength $keep] cells instantiated by name"
set_dont_touch $keep
