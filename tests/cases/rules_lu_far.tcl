# n+ diffusions starting 20.1 um right of and 25 um above a substrate tie placed as a subcell
drc off
snap internal

load rules_tie -silent
box 0um 0um 1um 4um
paint psubdiff

load rules_lu_far -silent
box 0um 0um 0um 0um
getcell rules_tie
box 21.1um 1um 22.1um 3um
paint ndiff
box 0um 29um 1um 31um
paint ndiff

gds write $env(CASE_GDS)
quit -noprompt
