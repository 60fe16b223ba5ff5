// Phase model of the Orpid divide-by-two injection-locked prescaler.
`timescale 1ps/1fs

module orpid #(
    parameter real STEP = 1.0             // integration step, ps
) (
    input  real  fin,                     // input frequency, Hz
    input  real  power_dbm,               // available input power
    input  real  vcc,                     // supply, V
    input  logic restart,                 // rising edge puts theta back to zero
    output real  theta,                   // output phase against half the input phase, rad
    output real  fout,                    // output frequency, Hz
    output real  margin_deg               // phase margin to the lock limit at this input
);

    localparam int MAX_TANK = 4096;
    localparam int INVERSE = 4096;
    localparam int MAX_POWERS = 16;
    localparam int MAX_FREQUENCIES = 64;
    localparam real PI = 3.14159265358979;
    localparam real DEG = 180.0 / PI;

    // PARAMETERS FROM THE BLOCK SIMULATIONS
    real vcc_nominal;
    real pushing;                         // output frequency shift, Hz per V
    int  tank_points;
    real tank_frequency[MAX_TANK];        // output frequency, Hz
    real tank_phase[MAX_TANK];            // phase of the tank as the pair sees it, deg
    int  branch_low, branch_high;         // falling branch through the phase zero
    real inverse_frequency[INVERSE];      // the branch on an even phase grid, from its top down
    real inverse_top, inverse_step;
    int  powers, frequencies;
    real drive_power[MAX_POWERS];
    real drive_frequency[MAX_FREQUENCIES];
    real ratio[MAX_POWERS][MAX_FREQUENCIES];    // injection ratio K at the fundamental
    real offset[MAX_POWERS][MAX_FREQUENCIES];   // added to the tank phase, deg: the loop at full amplitude and the swing centre

    // READER
    // Any missing, out-of-order or unreadable entry stops the run with an error.
    task automatic expect_word(input int fd, input string word);
        string found;
        if ($fscanf(fd, "%s", found) != 1 || found != word)
            $fatal(1, "orpid model: parameter file: '%s' expected, '%s' found", word, found);
    endtask

    task automatic read_real(input int fd, input string what, output real value);
        if ($fscanf(fd, "%f", value) != 1)
            $fatal(1, "orpid model: parameter file: no number for %s", what);
    endtask

    task automatic read_count(input int fd, input string what, input int least, input int most, output int count);
        if ($fscanf(fd, "%d", count) != 1 || count < least || count > most)
            $fatal(1, "orpid model: parameter file: %s count missing or outside %0d to %0d", what, least, most);
    endtask

    // Array elements are read through plain variables: Icarus 13 crashes when one is passed
    // as a task output.
    task automatic read_parameters(input string path);
        int fd;
        real power, frequency, first, second;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "orpid model: cannot open parameter file %s", path);

        expect_word(fd, "vcc");
        read_real(fd, "vcc", vcc_nominal);
        expect_word(fd, "pushing");
        read_real(fd, "pushing", pushing);

        expect_word(fd, "tank");
        read_count(fd, "tank", 2, MAX_TANK, tank_points);
        for (int i = 0; i < tank_points; i++) begin
            read_real(fd, "tank frequency", first);
            read_real(fd, "tank phase", second);
            tank_frequency[i] = first;
            tank_phase[i] = second;
            if (i > 0 && tank_frequency[i] <= tank_frequency[i - 1])
                $fatal(1, "orpid model: tank frequencies do not rise at line %0d", i + 1);
        end

        expect_word(fd, "drive");
        read_count(fd, "drive powers", 1, MAX_POWERS, powers);
        read_count(fd, "drive frequencies", 2, MAX_FREQUENCIES, frequencies);
        for (int p = 0; p < powers; p++)
            for (int f = 0; f < frequencies; f++) begin
                read_real(fd, "drive power", power);
                read_real(fd, "drive frequency", frequency);
                read_real(fd, "injection ratio", first);
                read_real(fd, "phase offset", second);
                ratio[p][f] = first;
                offset[p][f] = second;
                if (f == 0) drive_power[p] = power;
                if (p == 0) drive_frequency[f] = frequency;
                if (power != drive_power[p] || frequency != drive_frequency[f])
                    $fatal(1, "orpid model: drive grid broken at power %0d, frequency %0d", p, f);
                if (!(ratio[p][f] > 0.0 && ratio[p][f] < 2.0))
                    $fatal(1, "orpid model: injection ratio %g outside 0 to 2", ratio[p][f]);
            end
        for (int p = 1; p < powers; p++)
            if (drive_power[p] <= drive_power[p - 1]) $fatal(1, "orpid model: drive powers do not rise");
        for (int f = 1; f < frequencies; f++)
            if (drive_frequency[f] <= drive_frequency[f - 1]) $fatal(1, "orpid model: drive frequencies do not rise");

        expect_word(fd, "end");
        $fclose(fd);
        find_branch();
        invert_branch();
    endtask

    // The tank phase falls through zero once. Inverting it needs the monotonic stretch
    // on either side of that zero.
    task automatic find_branch();
        int zero;
        zero = -1;
        for (int i = 0; i < tank_points - 1; i++)
            if (tank_phase[i] > 0.0 && tank_phase[i + 1] <= 0.0) begin
                if (zero >= 0) $fatal(1, "orpid model: the tank phase falls through zero twice");
                zero = i;
            end
        if (zero < 0) $fatal(1, "orpid model: the tank phase never falls through zero");
        branch_low = zero;
        while (branch_low > 0 && tank_phase[branch_low - 1] > tank_phase[branch_low]) branch_low--;
        branch_high = zero + 1;
        while (branch_high < tank_points - 1 && tank_phase[branch_high + 1] < tank_phase[branch_high]) branch_high++;
    endtask

    // TABLES
    function automatic real interpolate(real x, real x0, real x1, real y0, real y1);
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    function automatic real clamp(real x, real low, real high);
        return x < low ? low : x > high ? high : x;
    endfunction

    // Linear in frequency and in dBm, held at the ends of the grid
    function automatic real drive_table(real frequency, real power, bit phase);
        int p, f;
        real x, y, low, high;
        x = clamp(frequency, drive_frequency[0], drive_frequency[frequencies - 1]);
        y = clamp(power, drive_power[0], drive_power[powers - 1]);
        for (p = 0; p < powers - 2; p++) if (y < drive_power[p + 1]) break;
        for (f = 0; f < frequencies - 2; f++) if (x < drive_frequency[f + 1]) break;
        if (powers == 1) begin
            if (phase) return interpolate(x, drive_frequency[f], drive_frequency[f + 1], offset[0][f], offset[0][f + 1]);
            return interpolate(x, drive_frequency[f], drive_frequency[f + 1], ratio[0][f], ratio[0][f + 1]);
        end
        if (phase) begin
            low = interpolate(x, drive_frequency[f], drive_frequency[f + 1], offset[p][f], offset[p][f + 1]);
            high = interpolate(x, drive_frequency[f], drive_frequency[f + 1], offset[p + 1][f], offset[p + 1][f + 1]);
        end else begin
            low = interpolate(x, drive_frequency[f], drive_frequency[f + 1], ratio[p][f], ratio[p][f + 1]);
            high = interpolate(x, drive_frequency[f], drive_frequency[f + 1], ratio[p + 1][f], ratio[p + 1][f + 1]);
        end
        return interpolate(y, drive_power[p], drive_power[p + 1], low, high);
    endfunction

    function automatic real phase_of_tank(real frequency);
        int i;
        if (frequency <= tank_frequency[0]) return tank_phase[0];
        if (frequency >= tank_frequency[tank_points - 1]) return tank_phase[tank_points - 1];
        for (i = 0; i < tank_points - 2; i++) if (frequency < tank_frequency[i + 1]) break;
        return interpolate(frequency, tank_frequency[i], tank_frequency[i + 1], tank_phase[i], tank_phase[i + 1]);
    endfunction

    // Frequency on the falling branch where the tank phase equals phase; held at the branch ends.
    // The phase equation calls this twice a step, so the branch is inverted once, onto an even
    // phase grid, when the parameters are read.
    function automatic real search_branch(real phase);
        int low, high, middle;
        low = branch_low;
        high = branch_high;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (tank_phase[middle] > phase) low = middle; else high = middle;
        end
        return interpolate(phase, tank_phase[low], tank_phase[high], tank_frequency[low], tank_frequency[high]);
    endfunction

    task automatic invert_branch();
        real phase;
        inverse_top = tank_phase[branch_low];
        inverse_step = (tank_phase[branch_low] - tank_phase[branch_high]) / (INVERSE - 1);
        for (int j = 0; j < INVERSE; j++) begin
            phase = inverse_top - j * inverse_step;
            inverse_frequency[j] = search_branch(phase);
        end
    endtask

    function automatic real frequency_of_tank(real phase);
        real position;
        int j;
        position = (inverse_top - phase) / inverse_step;
        if (position <= 0.0) return inverse_frequency[0];
        if (position >= INVERSE - 1) return inverse_frequency[INVERSE - 1];
        j = $floor(position);
        return inverse_frequency[j] + (position - j) * (inverse_frequency[j + 1] - inverse_frequency[j]);
    endfunction

    // INJECTION
    // Through the switching pair the tail's 2f current adds K sin(2 theta) in quadrature and
    // (K/2) cos(2 theta) in phase to the fundamental, so the largest phase that it can pull is
    // atan(K / sqrt(1 - K^2/4)) and not asin(K).
    function automatic real injected_phase(real k, real angle);
        return DEG * $atan2(k * $sin(2.0 * angle), 1.0 + 0.5 * k * $cos(2.0 * angle));
    endfunction

    function automatic real lock_limit(real k);
        return DEG * $atan(k / $sqrt(1.0 - 0.25 * k * k));
    endfunction

    // PHASE EQUATION
    // The core runs where the tank phase cancels the injected phase, shifted by supply pushing:
    //   d theta / dt = 2 pi (f_T(-offset - psi(theta)) + pushing (vcc - vcc0) - fin / 2)
    // Near the tank's zero f_T is linear and this is Adler's equation.
    real k, phase_offset;                 // drive at the present input

    function automatic real output_frequency(real angle);
        return frequency_of_tank(-phase_offset - injected_phase(k, angle)) + pushing * (vcc - vcc_nominal);
    endfunction

    function automatic real phase_margin();
        real detuning;
        detuning = phase_of_tank(fin / 2.0 - pushing * (vcc - vcc_nominal)) + phase_offset;
        return lock_limit(k) - (detuning < 0.0 ? -detuning : detuning);
    endfunction

    string parameter_file;
    bit ready = 0;
    initial begin
        if (!$value$plusargs("params=%s", parameter_file))
            $fatal(1, "orpid model: no +params=FILE");
        read_parameters(parameter_file);
        theta = 0.0;
        ready = 1;
    end

    // Heun steps
    real slope_here, slope_next;
    always #(STEP) if (ready) begin
        slope_here = 2.0 * PI * (output_frequency(theta) - fin / 2.0);
        slope_next = 2.0 * PI * (output_frequency(theta + STEP * 1e-12 * slope_here) - fin / 2.0);
        theta = theta + 0.25e-12 * STEP * (slope_here + slope_next);
        fout = fin / 2.0 + 0.25 * (slope_here + slope_next) / PI;
    end

    always @(fin, power_dbm, vcc, ready) if (ready) begin
        k = drive_table(fin, power_dbm, 0);
        phase_offset = drive_table(fin, power_dbm, 1);
        margin_deg = phase_margin();
    end

    always @(posedge restart) theta = 0.0;

endmodule
