# n+ diffusion reaching to 19.9 um from a substrate tie placed as a subcell, and an n tap in nwell 60 um away
drc off
snap internal

load rules_tie -silent
box 0um 0um 1um 4um
paint psubdiff

load rules_lu_near -silent
box 0um 0um 0um 0um
getcell rules_tie
box 19.9um 1um 20.9um 3um
paint ndiff
box 58um 0um 64um 6um
paint nwell
box 60um 2um 62um 4um
paint nsubdiff

gds write $env(CASE_GDS)
quit -noprompt
