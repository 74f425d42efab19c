# LEF abstract of the macro: its pins, and every other shape as obstruction
# run from the project's root: magic -dnull -noconsole -rcfile KIT.magicrc layout/sc_integrator_lef.tcl
gds readonly true
gds read build/gds/sc_integrator.gds
load sc_integrator
lef write build/lef/sc_integrator.lef -hide
quit -noprompt
