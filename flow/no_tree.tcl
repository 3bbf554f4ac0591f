# Skip the clock tree of a hand-built block
# Its clock reaches no register, and the tree builder would cut the held
# clock net to buffer it.
proc clock_tree_synthesis { args } {
  puts "cts: no clock tree in $::env(DESIGN_NAME)"
}
