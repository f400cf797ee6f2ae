// Conversion controller of the temperature sensor: reset, chop at K, selection and two accumulators.
`timescale 1ns/1ps

module tsense_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        nsel,   // 0: N = 128, 1: N = 512
    input  logic [8:0]  k,
    input  logic        test,
    input  logic        y,      // comparator decision, latched at the rising edge
    output logic [17:0] d,
    output logic        done,
    output logic        kerr,
    output logic        s,
    output logic        chop,
    output logic        rsti,
    output logic        testq,
    output logic        vbe_p1, // P-half VBE unit on VBE1 in phase 1, else on VSSA
    output logic        vbe_n1, // N-half VBE unit on VBE1 in phase 1
    output logic        vbe_p2, // P-half VBE unit on VBE1 in phase 2
    output logic        vbe_n2  // N-half VBE unit on VBE1 in phase 2
);

    typedef enum logic [1:0] {IDLE, CLEAR, SAMPLE} state_t;

    state_t      state;
    logic        start_last;
    logic [9:0]  count;        // reset clock in CLEAR, sample number in SAMPLE
    logic [9:0]  length;       // N of this conversion
    logic [9:0]  chop_at;      // K after the clamp
    logic [9:0]  acc1;
    logic [17:0] acc2;

    logic        start_rise;
    logic [9:0]  length_next;
    logic [9:0]  k_wide;
    logic [9:0]  acc1_next;
    logic [17:0] acc2_next;
    logic        chop_next;
    logic        s_next;
    logic        swap_next;    // test-mode unit exchange of the next sample

    assign start_rise  = start && !start_last;
    assign length_next = nsel ? 10'd512 : 10'd128;
    assign k_wide      = {1'b0, k};
    assign acc1_next   = acc1 + {9'd0, s};
    assign acc2_next   = acc2 + {8'd0, acc1_next};
    assign chop_next   = (count >= chop_at);
    assign s_next      = (state == SAMPLE && count != 10'd1) ? y : 1'b0;
    assign swap_next   = count[0] ^ count[1];

    // SEQUENCE AND ACCUMULATORS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            start_last <= 1'b1;
            count      <= 10'd0;
            length     <= 10'd128;
            chop_at    <= 10'd1;
            acc1       <= 10'd0;
            acc2       <= 18'd0;
            d          <= 18'd0;
            done       <= 1'b0;
            kerr       <= 1'b0;
            chop       <= 1'b0;
            rsti       <= 1'b1;
            testq      <= 1'b0;
            vbe_p1     <= 1'b0;
            vbe_n1     <= 1'b0;
        end else begin
            start_last <= start;
            done       <= 1'b0;

            case (state)
                IDLE: begin
                    if (start_rise) begin
                        state  <= CLEAR;
                        count  <= 10'd0;
                        length <= length_next;
                        testq  <= test;
                        acc1   <= 10'd0;
                        acc2   <= 18'd0;
                        if (k_wide < 10'd1) begin
                            chop_at <= 10'd1;
                            kerr    <= 1'b1;
                        end else if (k_wide > length_next - 10'd1) begin
                            chop_at <= length_next - 10'd1;
                            kerr    <= 1'b1;
                        end else begin
                            chop_at <= k_wide;
                            kerr    <= 1'b0;
                        end
                    end
                end

                CLEAR: begin
                    acc1 <= 10'd0;
                    acc2 <= 18'd0;
                    if (count == 10'd1) begin
                        state  <= SAMPLE;
                        count  <= 10'd1;
                        rsti   <= 1'b0;
                        vbe_p1 <= !testq;
                        vbe_n1 <= 1'b0;
                    end else begin
                        count <= count + 10'd1;
                    end
                end

                SAMPLE: begin
                    acc1 <= acc1_next;
                    acc2 <= acc2_next;
                    if (count == length) begin
                        state <= IDLE;
                        count <= 10'd0;
                        d      <= acc2_next;
                        done   <= 1'b1;
                        chop   <= 1'b0;
                        rsti   <= 1'b1;
                        vbe_p1 <= 1'b0;
                        vbe_n1 <= 1'b0;
                    end else begin
                        count  <= count + 10'd1;
                        chop   <= chop_next;
                        vbe_p1 <= !testq || swap_next;
                        vbe_n1 <= testq && swap_next;
                    end
                end

                default: begin
                    state  <= IDLE;
                    chop   <= 1'b0;
                    rsti   <= 1'b1;
                    vbe_p1 <= 1'b0;
                    vbe_n1 <= 1'b0;
                end
            endcase
        end
    end

    // SELECTION REGISTER
    // s is loaded on the falling edge, so decision n - 1 reaches the phase-2 switches of sample n
    // and the same value is summed at the rising edge that ends the sample.
    //
    // In normal mode the P-half VBE unit sits on VBE1 and the N-half unit on VSSA in phase 1, and
    // for s = 1 they change places in phase 2, so the top plates' common mode does not move. In
    // test mode both units start on one node, VSSA or VBE1 by the fixed pattern 0, 1, 1, 0 of the
    // sample number, and phase 2 steps one of them. In every four samples the two nodes carry
    // equal weights in D, so the units' mismatch cancels whatever s is. Phase-1 selections change
    // on the rising edge and phase-2 selections on the falling edge, so neither moves while its
    // phase is open.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s      <= 1'b0;
            vbe_p2 <= 1'b0;
            vbe_n2 <= 1'b0;
        end else begin
            s <= s_next;
            if (state == SAMPLE) begin
                vbe_p2 <= !s_next;
                vbe_n2 <= s_next;
            end else begin
                vbe_p2 <= 1'b0;
                vbe_n2 <= 1'b0;
            end
        end
    end

endmodule
