# afe_ctrl supply check
# Every shape of each supply net must reach the grid, VDDH first, whose stripes join the
# cells' Metal3 landings by overlap alone.
read_db $::env(BLOCK_ODB)
set failed 0
foreach net {VDDH VDD VSS} {
  puts "afe_ctrl: check_power_grid -net $net"
  if { [catch {check_power_grid -net $net} connected] || !$connected } {
    puts "afe_ctrl: $net has unconnected shapes"
    set failed 1
  }
}
exit $failed
