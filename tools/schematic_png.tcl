# The sheet is drawn large and light, then trimmed by the Makefile
set cell [file rootname [file tail [xschem get current_name]]]
xschem zoom_full
xschem print png [file join build schematics $cell.png] 2400 1600
exit
