# Two TopMetal1 strips, 3 um wide and 100 um and 200 um long, over one Metal1
# plane on vss, extracted for capacitance into strip.spice
#
# The strips lie 60 um apart, far beyond the extraction's side halo, so each
# couples to the plane alone and their difference is 100 um of line without
# the end fringes.

drc off
load strip

box 0um 0um 100um 3um
paint metal6
label short c metal6

box 0um 60um 200um 63um
paint metal6
label long c metal6

box -20um -20um 220um 83um
paint metal1
label vss c metal1

extract all
ext2spice cthresh 0
ext2spice
quit -noprompt
