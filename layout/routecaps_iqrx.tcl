# Top-level wiring of the I/Q down-converter: Magic extracts the hierarchy, so dayring_iqrx.ext holds the
# top cell's own routes and the pair, the filter and the amplifiers keep theirs in their own .ext files
# Run from build/routecaps_iqrx: magic -dnull -noconsole -rcfile <kit magicrc> ../../layout/routecaps_iqrx.tcl

gds readonly true
gds read ../layout/dayring_iqrx.gds
load dayring_iqrx
select top cell
extract do local
extract all
quit -noprompt
