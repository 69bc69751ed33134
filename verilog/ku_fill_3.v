`timescale 1ns/10ps
`celldefine
// filler, no logic
module ku_fill_3 ();

	specify
	endspecify
endmodule
`endcelldefine
