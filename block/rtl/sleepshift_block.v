// ---------------------------------------------------------------------------
// sleepshift_block.v  gcd behind clamps and shifters at its inputs
// ---------------------------------------------------------------------------
`default_nettype none

module sleepshift_block (
    input  wire        clk,
    input  wire        reset,
    input  wire        sleep,
    input  wire        hold_b,
    input  wire [21:0] gin,
    input  wire [11:0] lin,
    output wire        req_rdy,
    output wire [15:0] resp_msg,
    output wire        resp_val
);
    wire [11:0] lifted;
    wire [31:0] req_msg;
    wire        req_val;
    wire        resp_rdy;
    wire        sleep_b = ~sleep;

    genvar k;

    // up-shifters from the lower input domain on VPWRIN, the last two of
    // double drive
    generate
        for (k = 0; k < 8; k = k + 1) begin : shift
            if (k < 6) begin : single
                sleepshift__lsup_1 up (.A(lin[k]), .X(lifted[k]));
            end else begin : double
                sleepshift__lsup_2 up (.A(lin[k]), .X(lifted[k]));
            end
        end
    endgenerate

    // shift and clamp to 0 while the lower domain sleeps
    generate
        for (k = 8; k < 12; k = k + 1) begin : shiftiso
            sleepshift__lsupiso0_1 up (.A(lin[k]), .SLEEP(sleep), .X(lifted[k]));
        end
    endgenerate

    // every message bit clamped to 0, the low twelve after their shifters;
    // two bits held at their last value while hold_b is low; the top four
    // through the clamps of release 2, the last two with the active-low enable
    generate
        for (k = 0; k < 32; k = k + 1) begin : clamp
            if (k < 12) begin : shifted
                sleepshift__iso0p_1 low (.A(lifted[k]), .SLEEP(sleep), .X(req_msg[k]));
            end else if (k < 26) begin : gated
                sleepshift__iso0p_1 low (.A(gin[k - 12]), .SLEEP(sleep), .X(req_msg[k]));
            end else if (k < 28) begin : held
                sleepshift__isolatch_1 keep (.D(gin[k - 12]), .SLEEP_B(hold_b), .Q(req_msg[k]));
            end else if (k < 30) begin : strong
                sleepshift__iso0p_2 low (.A(gin[k - 12]), .SLEEP(sleep), .X(req_msg[k]));
            end else begin : low_enable
                sleepshift__iso0n_1 low (.A(gin[k - 12]), .SLEEP_B(sleep_b), .X(req_msg[k]));
            end
        end
    endgenerate

    // handshake inputs clamped to 1
    sleepshift__iso1p_1 valid (.A(gin[20]), .SLEEP(sleep), .X(req_val));
    sleepshift__iso1p_1 ready (.A(gin[21]), .SLEEP(sleep), .X(resp_rdy));

    // OpenROAD-flow-scripts' gcd in the always-on domain
    gcd core (
        .clk      (clk),
        .reset    (reset),
        .req_msg  (req_msg),
        .req_val  (req_val),
        .req_rdy  (req_rdy),
        .resp_msg (resp_msg),
        .resp_val (resp_val),
        .resp_rdy (resp_rdy)
    );
endmodule

`default_nettype wire
