# Column one stacks three cells at one x, so they meet across VDD and then across VSS.
# Column two overlaps by 7 of 15 sites across VDD, and its upper cell is flipped in x.
# The sixth cell sits under the platform grid's VDD stripe, which crosses the core at
# x = 70.46 to 72.66 um, so that a grid via stack lands on the rail beside its second VDD
# strap, and a kit flip-flop in the row above overlaps its left five sites.
# The last three meet across VDD overlapping by a single site, to either side, which is
# what broke the kit's deck when the pass network sat in an isolated PWell.
set placements {
  {chain1_stage0 4  8 0}
  {chain1_stage1 5  8 0}
  {chain1_stage2 6  8 0}
  {chain2_stage0 4 60 0}
  {chain2_stage1 5 68 1}
  {chain3_stage0 2 94 0}
  {capture1      3 70 0}
  {chain0_stage0 7 22 0}
  {chain0_stage2 8 60 0}
  {chain0_stage1 9 46 0}
}

set block [ord::get_db_block]
set rows [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$block getRows]]

foreach placement $placements {
  lassign $placement name row_index site flipped
  set instance [$block findInst $name]
  if { $instance == "NULL" } {
    error "adjacent_rows: no instance $name in the netlist"
  }
  set row [lindex $rows $row_index]
  if { $row == "" } {
    error "adjacent_rows: the core has no row $row_index"
  }
  lassign [$row getOrigin] row_x row_y
  set site_width [[$row getSite] getWidth]
  set orient [$row getOrient]
  if { $flipped } {
    set orient [dict get {R0 MY MX R180} $orient]
  }
  place_inst -name $name \
    -location [list [ord::dbu_to_microns [expr {$row_x + $site * $site_width}]] [ord::dbu_to_microns $row_y]] \
    -orientation $orient -status FIRM
  puts "adjacent_rows: $name in row $row_index at site $site, $orient"
}
