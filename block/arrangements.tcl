namespace eval arrangements {
  variable root [file dirname [file dirname [file normalize [info script]]]]
  variable rules [file join $root block forbidden_arrangements.txt]
  variable rounds 5
}

proc arrangements::dump { path } {
  set block [ord::get_db_block]
  set out [open $path w]
  puts $out "dbu [[ord::get_db_tech] getDbUnitsPerMicron]"
  foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
      puts $out "master [$master getName]"
    }
  }
  foreach row [$block getRows] {
    set site [$row getSite]
    lassign [$row getOrigin] x y
    puts $out "row [$row getName] [$site getName] $x $y [$row getOrient] [$site getWidth] [$site getHeight]\
      [$row getSiteCount] [$row getSpacing]"
  }
  foreach instance [$block getInsts] {
    set box [$instance getBBox]
    lassign [$instance getLocation] x y
    puts $out "inst [$instance getName] [[$instance getMaster] getName] [$instance getOrient] $x $y\
      [$box getDX] [$box getDY] [$instance getPlacementStatus]"
  }
  puts $out "end"
  close $out
}

# Split the script's lines on spaces rather than read them as lists, because escaped
# instance names such as data\[3\] must reach findInst unchanged.
proc arrangements::ask { command placement } {
  variable root
  variable rules
  set script [file join $root block arrangements.py]
  if { [catch { exec python3 $script $command --rules $rules --placement $placement } output] } {
    error "arrangements.py $command failed: $output"
  }
  set lines {}
  if { $output == "" } {
    return $lines
  }
  foreach line [split $output "\n"] {
    lappend lines [split $line " "]
  }
  return $lines
}

proc arrangements::enforce { folder } {
  variable rounds
  set block [ord::get_db_block]
  set placement [file join $folder arrangements_placement.txt]
  set found 0
  set moved 0

  # Move one cell of each forbidden pair
  for { set round 1 } { 1 } { incr round } {
    dump $placement
    set pairs ""
    set moves {}
    foreach line [ask moves $placement] {
      lassign $line kind name x y
      if { $kind == "pairs" } {
        set pairs $name
      } elseif { $kind == "move" } {
        lappend moves [list $name $x $y]
      } else {
        error "arrangements: unread line '[join $line]' from arrangements.py"
      }
    }
    if { $pairs == "" } {
      error "arrangements: arrangements.py gave no pair count"
    }
    if { $pairs == 0 } {
      break
    }
    if { $round > $rounds } {
      error "arrangements: $pairs forbidden pairs left after $rounds rounds of moves"
    }
    puts "arrangements: round $round found $pairs forbidden pairs and moves [llength $moves] cells"
    incr found $pairs

    foreach move $moves {
      lassign $move name x y
      [$block findInst $name] setLocation $x $y
    }
    incr moved [llength $moves]
    detailed_placement
  }

  # Fix every cell the table names, moved or not, because CTS and global route legalise again
  # and could slide a cell back into a forbidden place.
  set fixed 0
  foreach line [ask firm $placement] {
    lassign $line kind name
    if { $kind != "firm" } {
      error "arrangements: unread line '[join $line]' from arrangements.py"
    }
    [$block findInst $name] setPlacementStatus FIRM
    incr fixed
  }
  puts "arrangements: $found forbidden pairs found, $moved cells moved, $fixed cells set FIRM"
}

# ORFS sources this file as POST_DETAIL_PLACE_TCL. The check and the tests source it only
# for its procedures.
if { [info exists ::env(POST_DETAIL_PLACE_TCL)]
     && [file normalize $::env(POST_DETAIL_PLACE_TCL)] == [file normalize [info script]] } {
  arrangements::enforce $::env(REPORTS_DIR)
}
