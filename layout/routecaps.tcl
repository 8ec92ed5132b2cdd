# Top-level wiring of the macro: Magic extracts the hierarchy, so dayring.ext holds the top cell's
# own routes and the leaves keep theirs in their own .ext files
# Run from build/routecaps: magic -dnull -noconsole -rcfile <kit magicrc> ../../layout/routecaps.tcl

gds readonly true
gds read ../layout/dayring.gds
load dayring
select top cell
extract do local
extract all
quit -noprompt
