"""sumtrim measurement and netlist tools."""
