* every block of the macro; the sign-off configuration replaces the ones that it lists
.include ../cells/zander_input.spice
.include ../cells/zander_classab.spice
.include ../cells/zander_core.spice
.include ../cells/zander_bias.spice
.include ../cells/zander_idac.spice
.include ../cells/zander_comp.spice
.include ../cells/zander.spice
