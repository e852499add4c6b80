`timescale 1ns/1ps
module wevolt_clamp_1_tb;
    reg A;
    reg ISO;
    wire Y;
    integer vector;
    integer errors;

    wevolt_clamp_1 clamp (.A(A), .ISO(ISO), .Y(Y));

    initial begin
        errors = 0;
        for (vector = 0; vector < 4; vector = vector + 1) begin
            {A, ISO} = vector;
            #1;
            if (Y !== (A && !ISO)) begin
                $display("A=%b ISO=%b gives Y=%b", A, ISO, Y);
                errors = errors + 1;
            end
        end
        $display("checked %0d vectors, %0d errors", vector, errors);
        $finish;
    end
endmodule
