# the 40 channel controls on the edge that faces the array, channel by channel; the tester's
# ports on the opposite edge
set controls {}
for {set channel 0} {$channel < 8} {incr channel} {
  foreach line {pd oe te inj step} {
    lappend controls "$line\[$channel\]"
  }
}
set_io_pin_constraint -order -group -pin_names $controls -region bottom:*
set_io_pin_constraint -order -group -pin_names {clk rst_n sen sdi sdo} -region top:*
