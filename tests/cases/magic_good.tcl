# A cell that Magic saves without complaint
cellname rename (UNNAMED) good
box values 0um 0um 1um 1um
paint metal1
save $env(ZEBKIT_CASE_OUT)/good
puts "zebkit: script finished"
quit -noprompt
