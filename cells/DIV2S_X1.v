// DIV2S_X1 static divide-by-2
`timescale 1ns/1ps
module DIV2S_X1 (Q, Q_N, CLK);

	output Q, Q_N;
	input CLK;

	// Power-up state taken as 0, as in the Liberty
	reg state = 1'b0;

	always @(posedge CLK)
		state <= ~state;

	buf (Q, state);
	not (Q_N, state);

endmodule
