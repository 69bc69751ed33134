`timescale 1ns/10ps
`celldefine
// decoupling capacitance, no logic
module ku_decap_32 ();

	specify
	endspecify
endmodule
`endcelldefine
