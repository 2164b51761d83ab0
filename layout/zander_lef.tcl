# abstract of the macro: every label of the top cell a pin, the rest an obstruction
crashbackups stop
gds read build/layout/zander.gds
load zander
select top cell
port makeall
foreach name {VDD VDDO} {
    port $name use power
}
port VSS use ground
lef write build/layout/zander.lef -hide
quit -noprompt
