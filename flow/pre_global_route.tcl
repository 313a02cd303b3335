# Global routing without pin access

# Skip the pin access that ORFS runs ahead of global routing. The repair after global routing
# moves and adds cells, so the detailed router computes every access point again anyway.
rename pin_access {}
proc pin_access {args} {
  puts "pin access left to the detailed router"
}
