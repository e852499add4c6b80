`timescale 1ns/1ps
module wevolt_inv_1_tb;
    reg A;
    wire Y;
    realtime changed;

    wevolt_inv_1 inverter (.A(A), .Y(Y));

    initial begin
        A = 0;
        #5 A = 1;
        changed = $realtime;
        @(negedge Y) $display("Y fell %.6f ns after A rose", $realtime - changed);
        #5 A = 0;
        changed = $realtime;
        @(posedge Y) $display("Y rose %.6f ns after A fell", $realtime - changed);
        $finish;
    end
endmodule
