# Global routing without pin access

# Skip the pin access that ORFS runs ahead of global routing. The repair after global routing
# moves and adds cells, so the detailed router computes every access point again anyway.
rename pin_access {}
proc pin_access {args} {
  puts "pin access left to the detailed router"
}

# Repair antennas with diodes and a 20 % margin. Jumpers are only guides that the detailed router
# need not follow, and every antenna left after detailed routing costs a second pin access and routing.
rename repair_antennas grt_repair_antennas
proc repair_antennas {args} {
  grt_repair_antennas -diode_only -ratio_margin 20 {*}$args
}
