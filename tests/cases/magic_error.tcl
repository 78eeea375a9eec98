# Magic reports an unknown layer and goes on
cellname rename (UNNAMED) bad_layer
box values 0um 0um 1um 1um
paint nolayer
save $env(ZEBKIT_CASE_OUT)/good
puts "zebkit: script finished"
quit -noprompt
