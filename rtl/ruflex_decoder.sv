// The step decoder turns the registered STEP code into the on/off pattern of
// the bypass and the four Pi branches, with BYP, SH and SER taken straight
// from flip-flops. A change of step takes two clock edges: the first turns the
// new shunts on and the old series path off, the second turns the old shunts
// off and the new series path on. Only the trim code of the selected branch is
// held, because every other branch has its segments off.

module ruflex_decoder (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [2:0] STEP,
    input  logic [2:0] TRIM6,
    input  logic [2:0] TRIM12,
    input  logic [2:0] TRIM18,
    input  logic [2:0] TRIM24,
    output logic       BYP,
    output logic       SH_6,
    output logic       SER_6,
    output logic [2:0] SEG_6,
    output logic       SH_12,
    output logic       SER_12,
    output logic [2:0] SEG_12,
    output logic       SH_18,
    output logic       SER_18,
    output logic [2:0] SEG_18,
    output logic       SH_24,
    output logic       SER_24,
    output logic [2:0] SEG_24
);

    // Settings are numbered 0 to 4 for 0, 6, 12, 18 and 24 dB. Bit 0 of the
    // series vector is the bypass, and the shunt vector has no bit 0.
    logic [2:0] target;
    logic [4:0] series;
    logic [4:1] shunt;
    logic [2:0] trim;

    // STEP 5 to 7 fold to 4
    logic [2:0] step_setting;
    assign step_setting = STEP[2] ? 3'd4 : STEP;

    // Setting decode, one-hot
    function automatic logic [4:0] decode(input logic [2:0] setting);
        return {setting[2], setting[1] & setting[0], setting[1] & ~setting[0],
                ~setting[1] & setting[0], setting == 3'd0};
    endfunction

    logic [4:0] requested;
    logic [4:0] wanted;
    assign requested = decode(step_setting);
    assign wanted = decode(target);

    // Change phases
    // The series vector is empty only between the two edges of a change.
    // Outside a change the target is the setting in force, so a STEP that
    // differs from it marks the first edge.
    logic changing;
    logic starting;
    assign changing = ~|series;
    assign starting = ~changing & (step_setting != target);

    // Trim of the selected branch
    // Settings 0 and 4 share a leg because the bypass has no segments. The
    // trim register can change on the edge where the old SER falls, which can
    // leave a runt on an old segment. It is far shorter than the gate time
    // constant behind 20 kOhm, so we accept it.
    logic [2:0] trim_next;
    assign trim_next = target[1] ? (target[0] ? TRIM18 : TRIM12)
                                 : (target[0] ? TRIM6  : TRIM24);

    // Registers
    // STEP is taken at the first edge of a change. The target then holds to the
    // second edge, so a STEP that arrives in between starts the next change one
    // edge later.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            target <= 3'd4;
            series <= 5'b10000;
            shunt  <= 4'b1000;
            trim   <= 3'b100;
        end else if (changing) begin
            series <= wanted;
            shunt  <= wanted[4:1];
            trim   <= trim_next;
        end else if (starting) begin
            target <= step_setting;
            series <= 5'b00000;
            shunt  <= shunt | requested[4:1];
        end else begin
            trim   <= trim_next;
        end
    end

    // Outputs
    assign BYP    = series[0];
    assign SER_6  = series[1];
    assign SER_12 = series[2];
    assign SER_18 = series[3];
    assign SER_24 = series[4];
    assign SH_6   = shunt[1];
    assign SH_12  = shunt[2];
    assign SH_18  = shunt[3];
    assign SH_24  = shunt[4];
    assign SEG_6  = {3{series[1]}} & trim;
    assign SEG_12 = {3{series[2]}} & trim;
    assign SEG_18 = {3{series[3]}} & trim;
    assign SEG_24 = {3{series[4]}} & trim;

endmodule
