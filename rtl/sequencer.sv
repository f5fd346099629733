`timescale 1ns / 1ps

module sequencer (
    input  logic en,
    input  logic bias_good,
    input  logic cmp,
    input  logic phi_d,
    output logic phi,
    output logic sel_a,
    output logic sel_b,
    output logic rch_a,
    output logic rch_b,
    output logic dis_a,
    output logic dis_b,
    output logic clk,
    output logic ready,
    output logic rst_n
);

    localparam int unsigned WakeEvents = 16;

    logic enabled;
    logic evt;
    logic phi_n;
    logic [$clog2(WakeEvents)-1:0] count;
    logic phase_a;
    logic phase_b;

    assign enabled = en & bias_good;

    // release latch
    // Reset is released only while cmp is high, so evt (cmp ^ phi_d, with
    // phi_d held high in reset) is low when rst_n rises and the first evt
    // edge can only come from a real crossing. The latch then holds the
    // release through every later cmp transition until en or bias_good falls.
    sg13g2_dlhrq_1 u_release (
        .Q      (rst_n),
        .D      (1'b1),
        .GATE   (cmp),
        .RESET_B(enabled)
    );

    // event clock
    sg13g2_xor2_1 u_event (
        .X(evt),
        .A(cmp),
        .B(phi_d)
    );

    // toggle, stored inverted so that reset puts phi high
    always_ff @(posedge evt or negedge rst_n) begin
        if (!rst_n) phi_n <= 1'b0;
        else        phi_n <= ~phi_n;
    end

    assign phi = ~phi_n;

    // wake gate
    always_ff @(posedge evt or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            ready <= 1'b0;
        end else if (!ready) begin
            count <= count + 1'b1;
            if (count == WakeEvents - 1) ready <= 1'b1;
        end
    end

    // ready and phi rise on the same evt edge, so the gate cannot glitch
    assign clk = phi & ready;

    // decoder, break on phi and make on phi_d
    assign phase_a = phi & phi_d;
    assign phase_b = ~phi & ~phi_d;

    assign sel_a = phase_a | ~rst_n;
    assign dis_a = phase_a | ~rst_n;
    assign sel_b = phase_b & rst_n;
    assign dis_b = phase_b & rst_n;
    assign rch_a = phase_b | ~rst_n;
    assign rch_b = phase_a | ~rst_n;

endmodule
