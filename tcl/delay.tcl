# delay.tcl: the CV/I delay equation, its sensitivities and the two-input NAND stack.
