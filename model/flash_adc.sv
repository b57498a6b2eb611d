`timescale 1ns / 1ps

module flash_adc (
    input  real        INP,
    input  real        INN,
    input  logic       CLK,
    input  logic       PD,
    input  logic [2:0] FACTOR,
    output logic [3:0] CODE,
    output logic       VALID
);

    localparam int COMPARATORS = 15;
    localparam int TRIM_LARGEST = 31;

    // block parameters, all from the +params file
    real th_gain;
    real th_offset_mv;
    real noise_mv;
    real threshold_mv [1:COMPARATORS];
    int  trim_code [1:COMPARATORS];
    real trim_shift_mv [1:COMPARATORS][-TRIM_LARGEST:TRIM_LARGEST];

    // trim pins, sign on bit 5 (1 raises the threshold), magnitude on bits 4 to 0
    logic [5:0] trim_word [1:COMPARATORS];
    real        trimmed_mv [1:COMPARATORS];

    int  noise_seed = 1;
    real held_mv = 0.0;
    logic [COMPARATORS:1] decisions;
    logic [COMPARATORS:1] latched;

    logic clock;
    logic fire;
    logic fire_held;
    logic fire_late;

    // parameter file
    function automatic bit is_integer(input string token);
        byte character;
        int first;
        first = (token.len() > 1 && (token[0] == "-" || token[0] == "+")) ? 1 : 0;
        if (token.len() == 0)
            return 1'b0;
        for (int position = first; position < token.len(); position++) begin
            character = token[position];
            if (character < "0" || character > "9")
                return 1'b0;
        end
        return 1'b1;
    endfunction

    function automatic int integer_of(input string token, input int line_number);
        int value;
        if (!is_integer(token) || $sscanf(token, "%d", value) != 1)
            $fatal(1, "params line %0d: '%s' is not an integer", line_number, token);
        return value;
    endfunction

    function automatic real real_of(input string token, input int line_number);
        real value;
        string rest;
        // %f stops at the first character it cannot use, so anything left over is garbage
        if ($sscanf(token, "%f%s", value, rest) != 1)
            $fatal(1, "params line %0d: '%s' is not a number", line_number, token);
        if (value != value || value > 1.0e30 || value < -1.0e30)
            $fatal(1, "params line %0d: '%s' is not finite", line_number, token);
        return value;
    endfunction

    function automatic int comparator_of(input string token, input int line_number);
        int index;
        index = integer_of(token, line_number);
        if (index < 1 || index > COMPARATORS)
            $fatal(1, "params line %0d: comparator %0d out of 1..%0d", line_number, index, COMPARATORS);
        return index;
    endfunction

    function automatic int trim_of(input string token, input int line_number);
        int code;
        code = integer_of(token, line_number);
        if (code < -TRIM_LARGEST || code > TRIM_LARGEST)
            $fatal(1, "params line %0d: trim code %0d out of -%0d..%0d", line_number, code, TRIM_LARGEST, TRIM_LARGEST);
        return code;
    endfunction

    task automatic read_parameters;
        string path;
        // $fgets takes a vector rather than a string in Icarus 12
        logic [8*1024-1:0] line;
        string name, first, second, third, extra;
        int file;
        int fields;
        int line_number;
        int index;
        int code;
        int expected;
        bit seen_gain, seen_offset, seen_noise;
        bit seen_threshold [1:COMPARATORS];
        bit seen_trim [1:COMPARATORS];
        bit seen_shift [1:COMPARATORS][-TRIM_LARGEST:TRIM_LARGEST];

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "no +params=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open params file '%s'", path);

        {seen_gain, seen_offset, seen_noise} = '0;
        for (int k = 1; k <= COMPARATORS; k++) begin
            seen_threshold[k] = 1'b0;
            seen_trim[k] = 1'b0;
            for (int c = -TRIM_LARGEST; c <= TRIM_LARGEST; c++)
                seen_shift[k][c] = 1'b0;
        end

        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            name = "";
            fields = $sscanf(line, "%s %s %s %s %s", name, first, second, third, extra);
            // blank lines and comments are skipped
            if (fields > 0 && name[0] != "#") begin
                // case on a string does not work in Icarus, hence the if chains
                if (name == "th_gain" || name == "th_offset_mv" || name == "noise_mv")
                    expected = 2;
                else if (name == "threshold_mv" || name == "trim_code")
                    expected = 3;
                else if (name == "trim_shift_mv")
                    expected = 4;
                else
                    $fatal(1, "params line %0d: unknown name '%s'", line_number, name);
                if (fields != expected)
                    $fatal(1, "params line %0d: %s takes %0d fields, found %0d", line_number, name, expected - 1, fields - 1);

                if (name == "th_gain") begin
                    if (seen_gain) $fatal(1, "params line %0d: th_gain given twice", line_number);
                    th_gain = real_of(first, line_number);
                    seen_gain = 1'b1;
                end else if (name == "th_offset_mv") begin
                    if (seen_offset) $fatal(1, "params line %0d: th_offset_mv given twice", line_number);
                    th_offset_mv = real_of(first, line_number);
                    seen_offset = 1'b1;
                end else if (name == "noise_mv") begin
                    if (seen_noise) $fatal(1, "params line %0d: noise_mv given twice", line_number);
                    noise_mv = real_of(first, line_number);
                    if (noise_mv < 0.0) $fatal(1, "params line %0d: negative noise", line_number);
                    seen_noise = 1'b1;
                end else if (name == "threshold_mv") begin
                    index = comparator_of(first, line_number);
                    if (seen_threshold[index]) $fatal(1, "params line %0d: threshold of %0d given twice", line_number, index);
                    threshold_mv[index] = real_of(second, line_number);
                    seen_threshold[index] = 1'b1;
                end else if (name == "trim_code") begin
                    index = comparator_of(first, line_number);
                    if (seen_trim[index]) $fatal(1, "params line %0d: trim code of %0d given twice", line_number, index);
                    trim_code[index] = trim_of(second, line_number);
                    seen_trim[index] = 1'b1;
                end else begin
                    index = comparator_of(first, line_number);
                    code = trim_of(second, line_number);
                    if (seen_shift[index][code]) $fatal(1, "params line %0d: shift of %0d at %0d given twice", line_number, index, code);
                    trim_shift_mv[index][code] = real_of(third, line_number);
                    seen_shift[index][code] = 1'b1;
                end
            end
        end
        $fclose(file);

        // every value must be there
        if (!seen_gain) $fatal(1, "params: th_gain missing");
        if (!seen_offset) $fatal(1, "params: th_offset_mv missing");
        if (!seen_noise) $fatal(1, "params: noise_mv missing");
        if (th_gain <= 0.0) $fatal(1, "params: th_gain must be positive");
        for (int k = 1; k <= COMPARATORS; k++) begin
            if (!seen_threshold[k]) $fatal(1, "params: threshold_mv of comparator %0d missing", k);
            if (!seen_trim[k]) $fatal(1, "params: trim_code of comparator %0d missing", k);
            for (int c = -TRIM_LARGEST; c <= TRIM_LARGEST; c++)
                if (!seen_shift[k][c]) $fatal(1, "params: trim_shift_mv of comparator %0d at code %0d missing", k, c);
        end
    endtask

    function automatic int code_of(input logic [5:0] word);
        return word[5] ? int'(word[4:0]) : -int'(word[4:0]);
    endfunction

    // thresholds after trim, as the pins select them
    initial begin
        void'($value$plusargs("seed=%d", noise_seed));
        read_parameters();
        for (int k = 1; k <= COMPARATORS; k++) begin
            trim_word[k] = {trim_code[k] >= 0, 5'(trim_code[k] < 0 ? -trim_code[k] : trim_code[k])};
            trimmed_mv[k] = threshold_mv[k] + trim_shift_mv[k][code_of(trim_word[k])];
        end
    end

    // PD clock gate and sampler
    assign clock = CLK & ~PD;

    sampler sampler (.CLK(clock), .PD(PD), .FACTOR(FACTOR), .FIRE(fire));

    // The noise is an estimate from a .noise run of the track-and-hold and comparators plus kT/C,
    // because ngspice devices are silent in transient.
    function automatic real gaussian();
        return $dist_normal(noise_seed, 0, 1000000) * 1.0e-6;
    endfunction

    // track-and-hold, sampling instant at the falling edge of a fired tick
    always @(negedge clock)
        if (fire)
            held_mv = th_gain * 1000.0 * (INP - INN) + th_offset_mv + noise_mv * gaussian();

    // comparators
    always_comb
        for (int k = 1; k <= COMPARATORS; k++)
            decisions[k] = held_mv > trimmed_mv[k];

    // bubble correction, hit k = T(k) and T(k-1) and not T(k+1), then one-hot to binary
    function automatic logic [3:0] encode(input logic [COMPARATORS:1] thermometer);
        logic [COMPARATORS+1:0] extended;
        logic [3:0] code;
        extended = {1'b0, thermometer, 1'b1};
        code = '0;
        for (int k = 1; k <= COMPARATORS; k++)
            if (extended[k] && extended[k-1] && !extended[k+1])
                code |= 4'(k);
        return code;
    endfunction

    // FIRE at the sampling instant
    always_ff @(negedge clock or posedge PD)
        if (PD)
            fire_held <= 1'b0;
        else
            fire_held <= fire;

    // SR latches take a decision only after a fired hold phase, and CODE loads one period later
    always_ff @(posedge clock or posedge PD)
        if (PD) begin
            latched <= '0;
            fire_late <= 1'b0;
            CODE <= '0;
            VALID <= 1'b0;
        end else begin
            if (fire_held)
                latched <= decisions;
            fire_late <= fire_held;
            CODE <= encode(latched);
            VALID <= fire_late;
        end

endmodule
