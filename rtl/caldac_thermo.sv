// Thermometer and LSB decode of the complemented code for caldac.
module caldac_thermo (
    input  logic [11:0] code,
    output logic [14:0] msb_on,  // MSB roles steered to S
    output logic [7:0]  lsb_on   // divider branches steered to S
);

    // COMPLEMENT DRIVE
    // The cells feed S, which the I-V stage inverts, so OUT rises with CODE.
    logic [3:0] upper;

    assign upper  = ~code[11:8];
    assign lsb_on = ~code[7:0];

    always_comb begin
        for (int role = 0; role < 15; role++)
            msb_on[role] = (role < upper);
    end

endmodule
