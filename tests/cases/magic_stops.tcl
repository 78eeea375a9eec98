# The script ends on a Tcl error before its last line
cellname rename (UNNAMED) stops
box values 0um 0um 1um 1um
paint metal1
save $env(ZEBKIT_CASE_OUT)/good
no_such_command
puts "zebkit: script finished"
quit -noprompt
