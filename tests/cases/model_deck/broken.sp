* deck with an include that is not there
.include no_such.spice
.end
