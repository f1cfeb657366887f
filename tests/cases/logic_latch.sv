module logic_latch (
    input  logic clk,
    input  logic gate,
    input  logic data,
    output logic held,
    output logic registered
);
    always_latch
        if (gate) held = data;

    always_ff @(posedge clk)
        registered <= data;
endmodule
