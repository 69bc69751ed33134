`timescale 1ns/10ps
`celldefine
// decoupling capacitance, no logic
module ku_decap_16 ();

	specify
	endspecify
endmodule
`endcelldefine
