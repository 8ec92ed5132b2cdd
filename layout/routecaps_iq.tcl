# Top-level wiring of the I/Q pair: Magic extracts the hierarchy, so dayring_iq.ext holds the
# pair's own routes and the macros keep theirs in their own .ext files
# Run from build/routecaps_iq: magic -dnull -noconsole -rcfile <kit magicrc> ../../layout/routecaps_iq.tcl

gds readonly true
gds read ../layout/dayring_iq.gds
load dayring_iq
select top cell
extract do local
extract all
quit -noprompt
