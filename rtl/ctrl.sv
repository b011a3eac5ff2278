// Enables, precharge and trim decode of the CAELIS front end.
module ctrl (
    input  logic EN,
    input  logic END,   // wake timer, high once the precharge is over
    input  logic TRIM4, // sign, 1 = negative
    input  logic TRIM3,
    input  logic TRIM2,
    input  logic TRIM1,
    input  logic TRIM0,
    output logic ENA,
    output logic ENA_N,
    output logic PRE,
    output logic TP3,
    output logic TP2,
    output logic TP1,
    output logic TP0,
    output logic TN3,
    output logic TN2,
    output logic TN1,
    output logic TN0
);

    logic [3:0] magnitude;
    logic       positive;
    logic       negative;

    // ENABLES
    assign ENA   = EN;
    assign ENA_N = ~EN;

    // PRECHARGE
    assign PRE = EN & ~END;

    // TRIM DECODE
    assign magnitude = {TRIM3, TRIM2, TRIM1, TRIM0};
    assign positive  = EN & ~TRIM4;
    assign negative  = EN & TRIM4;

    assign {TP3, TP2, TP1, TP0} = magnitude & {4{positive}};
    assign {TN3, TN2, TN1, TN0} = magnitude & {4{negative}};

endmodule
