`timescale 1ns / 1ps

module altref_seq (
    input  logic clk,
    input  logic en,
    output logic en_start,
    output logic en_bias,
    output logic en_amp,
    output logic ready
);

    localparam logic [4:0] LAST = 5'd20;

    logic       sync_first;
    logic       sync_enable;
    logic [4:0] count;
    logic [4:0] count_next;

    // enable synchroniser
    // Only sync_first can see EN released close to a clock edge. Every other flop holds its reset value
    // until sync_enable rises, so their reset recovery need not be met.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            sync_first  <= 1'b0;
            sync_enable <= 1'b0;
        end else begin
            sync_first  <= 1'b1;
            sync_enable <= sync_first;
        end
    end

    // count
    always_comb begin
        if (count > LAST)
            count_next = LAST;
        else if (sync_enable && count != LAST)
            count_next = count + 5'd1;
        else
            count_next = count;
    end

    always_ff @(posedge clk or negedge en) begin
        if (!en)
            count <= '0;
        else
            count <= count_next;
    end

    // registered releases
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_start <= 1'b0;
            en_bias  <= 1'b0;
            en_amp   <= 1'b0;
            ready    <= 1'b0;
        end else begin
            en_start <= sync_first;
            en_bias  <= sync_enable && count_next >= 5'd1;
            en_amp   <= sync_enable && count_next >= 5'd2;
            ready    <= sync_enable && count_next == LAST;
        end
    end

endmodule
