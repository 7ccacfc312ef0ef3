// Trim register of the VCO, on vddd. The tester shifts an 8-bit word (en, amp, band, MSB first)
// into sdi on rising sclk while sle is low. A rising sclk with sle high copies the word to the
// outputs, but only when exactly 8 bits arrived since the last such edge, so a short or long
// frame leaves the running oscillator alone. The bit count clears on that edge either way.
module vco_trim (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sdi,
    input  logic       sle,
    output logic       sdo,
    output logic [3:0] band,
    output logic [2:0] amp,
    output logic       en
);

    localparam int WORD_BITS = 8;

    logic [WORD_BITS-1:0] shift;
    logic [3:0]           count;

    // The count stops at 9, so a long frame never wraps back to a valid one
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shift <= '0;
            count <= '0;
        end else if (sle) begin
            count <= '0;
        end else begin
            shift <= {shift[WORD_BITS-2:0], sdi};
            if (count <= 4'(WORD_BITS))
                count <= count + 4'd1;
        end
    end

    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            en   <= 1'b0;
            amp  <= 3'd4;
            band <= 4'd8;
        end else if (sle && count == 4'(WORD_BITS)) begin
            {en, amp, band} <= shift;
        end
    end

    // Last bit of the shift register
    assign sdo = shift[WORD_BITS-1];

endmodule
