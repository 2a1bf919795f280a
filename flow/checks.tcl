# Antennas and size of the routed trim logic

read_db $::env(FLOW_RESULTS)/6_final.odb
check_antennas -verbose

# Print the core and die boxes in um
set block [ord::get_db_block]
foreach {name box} [list core [$block getCoreArea] die [$block getDieArea]] {
  set scale [expr {1.0 / [$block getDbUnitsPerMicron]}]
  puts [format "%s box %.2f x %.2f um" $name [expr {[$box dx] * $scale}] [expr {[$box dy] * $scale}]]
}
