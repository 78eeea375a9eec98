# Runs cleanly but saves nothing
cellname rename (UNNAMED) unsaved
box values 0um 0um 1um 1um
paint metal1
puts "zebkit: script finished"
quit -noprompt
