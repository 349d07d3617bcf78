module matramp_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       RUN,
    input  logic       RECAL,
    input  logic [5:0] TRIM_IN,
    input  logic       TRIM_LOAD,
    input  logic       CMP,
    output logic [5:0] TRIM,
    output logic       RESET,
    output logic       STOP,
    output logic       TAPSEL,
    output logic       CMPEN,
    output logic       RAMP_VALID,
    output logic       CAL_DONE,
    output logic       CAL_FAULT,
    output logic [7:0] COUNT
);

    localparam int RESET_CLOCKS   = 8;
    localparam int CMPEN_CLOCKS   = 3;
    localparam int DISCARD_CLOCKS = 4;
    localparam int RAMP_CLOCKS    = 104;
    localparam int TARGET         = 70;
    localparam int VERIFY_MIN     = 69;
    localparam int VERIFY_MAX     = 71;
    localparam logic [7:0] COUNT_LAST = 8'd254;

    typedef enum logic [3:0] {
        START,
        CAL_RESET,
        CAL_SETTLE,
        CAL_SEEK,
        CAL_DISCARD,
        CAL_LOW,
        CAL_HIGH,
        IDLE,
        RUN_RESET,
        RUN_RAMP,
        HELD
    } state_t;

    state_t     state;
    logic [7:0] timer;
    logic [7:0] count;
    logic [2:0] bit_index;
    logic [5:0] code;
    logic       verify;
    logic       recal_pending;
    logic       cmp_meta;
    logic       cmp_sync;

    // comparator synchroniser
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
        end else begin
            cmp_meta <= CMP;
            cmp_sync <= cmp_meta;
        end
    end

    // end of a trial or verify ramp
    logic [7:0] finish_count;
    logic       finish;
    logic       keep;
    logic [5:0] code_next;
    logic [5:0] trial_next;

    always_comb begin
        finish       = 1'b0;
        finish_count = count + 8'd1;
        case (state)
            CAL_SEEK: begin
                finish = !cmp_sync && count == COUNT_LAST;
                finish_count = 8'd255;
            end
            CAL_DISCARD, CAL_LOW: finish = count == COUNT_LAST;
            CAL_HIGH:             finish = cmp_sync || count == COUNT_LAST;
            default:              finish = 1'b0;
        endcase
        keep       = finish_count >= 8'(TARGET);
        code_next  = keep ? TRIM : code;
        trial_next = code_next | (6'd1 << (bit_index - 3'd1));
    end

    logic recal_request;
    assign recal_request = recal_pending || RECAL;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state         <= START;
            timer         <= '0;
            count         <= '0;
            bit_index     <= '0;
            code          <= '0;
            verify        <= 1'b0;
            recal_pending <= 1'b0;
            TRIM          <= '0;
            RESET         <= 1'b1;
            STOP          <= 1'b0;
            TAPSEL        <= 1'b0;
            CMPEN         <= 1'b0;
            RAMP_VALID    <= 1'b0;
            CAL_DONE      <= 1'b0;
            CAL_FAULT     <= 1'b0;
            COUNT         <= '0;
        end else begin
            timer <= timer + 8'd1;
            count <= count + 8'd1;

            case (state)
                // search start: loaded code keeps bits 5 to 1 and searches bit 0
                START, IDLE, HELD: begin
                    if (state == START || recal_request) begin
                        recal_pending <= 1'b0;
                        code          <= TRIM_LOAD ? {TRIM_IN[5:1], 1'b0} : 6'd0;
                        bit_index     <= TRIM_LOAD ? 3'd0 : 3'd5;
                        TRIM          <= TRIM_LOAD ? {TRIM_IN[5:1], 1'b1} : 6'b100000;
                        verify        <= 1'b0;
                        CAL_DONE      <= 1'b0;
                        CAL_FAULT     <= 1'b0;
                        state         <= CAL_RESET;
                        timer         <= '0;
                        RESET         <= 1'b1;
                    end else if (RUN) begin
                        state <= RUN_RESET;
                        timer <= '0;
                        RESET <= 1'b1;
                    end
                end

                // the comparator runs in the last reset clocks, so that its latch
                // and both synchroniser stages are refreshed at 0.40 V by release
                // STOP falls one clock after RESET rises, so that the sink
                // rejoins sum only through a closed reset switch
                CAL_RESET: begin
                    STOP  <= 1'b0;
                    CMPEN <= timer + 8'd1 >= 8'(RESET_CLOCKS - CMPEN_CLOCKS);
                    if (timer == 8'(RESET_CLOCKS - 1)) begin
                        RESET <= 1'b0;
                        state <= CAL_SETTLE;
                        timer <= '0;
                        count <= '0;
                    end
                end

                // the sample seen on the second clock after release is the decision of
                // the last reset clock, whether or not the comparator's clock gate let
                // the clock through on the edge where CMPEN rose
                CAL_SETTLE: begin
                    if (timer == 8'd1) begin
                        if (cmp_sync) begin
                            CAL_FAULT <= 1'b1;
                            CAL_DONE  <= 1'b1;
                            COUNT     <= '0;
                            TRIM      <= code;
                            RESET     <= 1'b1;
                            CMPEN     <= 1'b0;
                            state     <= IDLE;
                        end else begin
                            state <= CAL_SEEK;
                        end
                    end
                end

                CAL_SEEK: begin
                    if (cmp_sync) begin
                        TAPSEL <= 1'b1;
                        state  <= CAL_DISCARD;
                        timer  <= '0;
                        count  <= '0;
                    end
                end

                // samples taken against tap 9 or a settling cref
                CAL_DISCARD: begin
                    if (timer == 8'(DISCARD_CLOCKS - 1))
                        state <= CAL_LOW;
                end

                CAL_LOW: begin
                    if (!cmp_sync)
                        state <= CAL_HIGH;
                end

                CAL_HIGH: ;

                RUN_RESET: begin
                    STOP <= 1'b0;
                    if (timer == 8'(RESET_CLOCKS - 1)) begin
                        RESET <= 1'b0;
                        state <= RUN_RAMP;
                        timer <= '0;
                    end
                end

                RUN_RAMP: begin
                    RAMP_VALID <= CAL_DONE && !CAL_FAULT && timer != 8'(RAMP_CLOCKS - 1);
                    if (timer == 8'(RAMP_CLOCKS - 1)) begin
                        STOP  <= 1'b1;
                        state <= HELD;
                    end
                end

                default: state <= START;
            endcase

            // RECAL waits for the stop of a full ramp, and a search ignores it
            if ((state == RUN_RESET || state == RUN_RAMP) && RECAL)
                recal_pending <= 1'b1;

            if (finish) begin
                COUNT  <= finish_count;
                timer  <= '0;
                TAPSEL <= 1'b0;
                CMPEN  <= 1'b0;
                RESET  <= 1'b1;
                state  <= CAL_RESET;
                if (verify) begin
                    CAL_FAULT <= finish_count < 8'(VERIFY_MIN) || finish_count > 8'(VERIFY_MAX);
                    CAL_DONE  <= 1'b1;
                    state     <= IDLE;
                end else if (bit_index == 3'd0) begin
                    code   <= code_next;
                    TRIM   <= code_next;
                    verify <= 1'b1;
                end else begin
                    code      <= code_next;
                    TRIM      <= trial_next;
                    bit_index <= bit_index - 3'd1;
                end
            end
        end
    end

endmodule
