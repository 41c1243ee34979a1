* RTL IMAGE
* signoff replaces $ROOT in a deck and in the files that the deck includes, but not in a listed
* cell's file, so the co-simulation model of dm_logic stands here and not in dm_logic.spice.
* delay stands for the gates from an input pin to a register or latch output. With the bridges
* and the buffer it puts SEL_M2 about 2 ns after CMP, inside the 4 ns that the gap leaves.
.model dm_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/dm_ctrl.vvp"] delay=1n
