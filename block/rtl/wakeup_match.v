// ==========================================================================
// wakeup_match.v    Address match and wake priority, reference model
// ==========================================================================

module wakeup_match (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        fast,
    input  wire [15:0] rx_addr,
    input  wire        rx_valid,
    input  wire [15:0] node_addr,
    input  wire [6:0]  req,
    output reg  [7:0]  grant,
    output reg         wake
);

    // fast selects the DML mode of the gates and has no effect on the function
    wire unused_fast = fast;

    // ----------------------------------------------------------------------
    // Launch registers
    // ----------------------------------------------------------------------

    reg [15:0] rx_addr_q;
    reg [15:0] node_addr_q;
    reg        rx_valid_q;
    reg [6:0]  req_q;

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rx_addr_q   <= 16'h0000;
            node_addr_q <= 16'h0000;
            rx_valid_q  <= 1'b0;
            req_q       <= 7'h00;
        end else begin
            rx_addr_q   <= rx_addr;
            node_addr_q <= node_addr;
            rx_valid_q  <= rx_valid;
            req_q       <= req;
        end
    end

    // ----------------------------------------------------------------------
    // Match and priority
    // ----------------------------------------------------------------------

    wire       match  = rx_valid_q & (rx_addr_q == node_addr_q | rx_addr_q == 16'hffff);
    wire [7:0] source = {req_q, match};

    reg [7:0] winner;
    integer   index;

    always @(*) begin
        winner = 8'h00;
        for (index = 7; index >= 0; index = index - 1)
            if (source[index])
                winner = 8'h01 << index;
    end

    // ----------------------------------------------------------------------
    // Capture registers
    // ----------------------------------------------------------------------

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            grant <= 8'h00;
            wake  <= 1'b0;
        end else begin
            grant <= winner;
            wake  <= |source;
        end
    end

endmodule
