module aroref_chop (
    input  logic clock,
    input  logic chop,
    input  logic reset_n,
    output logic chop_clock,
    output logic chop_enable
);

    logic [1:0] reset_sync;
    logic [1:0] chop_sync;
    logic       divider;
    logic       run_n;

    // reset synchroniser, asserted at once and released on the clock
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    // CHOP low clears the chop path without a clock, because the oscillator
    // stops with CHOP low and no further edge would come to park the divider.
    // Only the two asynchronous inputs release this clear, and only while every
    // flop behind it has a low D, except the synchroniser's first stage.
    assign run_n = chop & reset_n;

    // chop synchroniser, which starts once the reset is released on the clock
    always_ff @(posedge clock or negedge run_n)
        if (!run_n)
            chop_sync <= 2'b00;
        else
            chop_sync <= {chop_sync[0], reset_sync[1]};

    // divide by two
    always_ff @(posedge clock or negedge run_n)
        if (!run_n)
            divider <= 1'b0;
        else
            divider <= chop_sync[1] & ~divider;

    assign chop_clock  = divider;
    assign chop_enable = chop_sync[1];

endmodule
