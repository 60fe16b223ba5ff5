// Lock sweep of the Orpid phase model at every input power of its parameter file.
`timescale 1ps/1fs

module orpid_tb;

    localparam real SETTLE = 1500.0;      // ps before the phase is read
    localparam real JUDGE = 1000.0;       // ps over which a locked phase must stand still
    localparam real STILL = 0.02;         // rad; one cycle slip moves theta by pi
    localparam real BAND_LOW = 74e9;
    localparam real BAND_HIGH = 83e9;
    localparam real BAND_STEP = 0.1e9;
    localparam real SCAN_LOW = 50e9;
    localparam real SCAN_HIGH = 120e9;
    localparam real SCAN_STEP = 0.05e9;
    localparam real BRACKET = 0.5e9;
    localparam real RESOLUTION = 0.02e9;

    real fin, power_dbm, vcc;
    logic restart;
    real theta, fout, margin_deg;

    orpid model (.fin(fin), .power_dbm(power_dbm), .vcc(vcc), .restart(restart),
                 .theta(theta), .fout(fout), .margin_deg(margin_deg));

    task automatic hold(input real frequency, output bit locked);
        real start;
        fin = frequency;
        restart = 1;
        #1 restart = 0;
        #(SETTLE) start = theta;
        #(JUDGE) locked = (theta - start < STILL) && (start - theta < STILL);
    endtask

    // Bisect between a locked and an unlocked input
    task automatic bisect(input real held, input real lost, output real found);
        real middle;
        bit locked;
        while (held - lost > RESOLUTION || lost - held > RESOLUTION) begin
            middle = 0.5 * (held + lost);
            hold(middle, locked);
            if (locked) held = middle; else lost = middle;
        end
        found = held;
    endtask

    // The static phase margin brackets each edge, and the phase equation itself decides it.
    task automatic static_edge(input real from, input real step, output real found);
        real frequency;
        fin = from;
        #0;
        for (frequency = from; frequency > SCAN_LOW && frequency < SCAN_HIGH; frequency += step) begin
            fin = frequency;
            #0 if (margin_deg < 0.0) break;
        end
        if (!(frequency > SCAN_LOW && frequency < SCAN_HIGH))
            $fatal(1, "orpid_tb: lock runs off the scan from %g GHz", from / 1e9);
        found = frequency;
    endtask

    // Start from the input with the most static margin, so a band that has left the
    // centre is still found.
    task automatic best_input(output real best);
        real frequency, most;
        most = -1e9;
        for (frequency = SCAN_LOW; frequency <= SCAN_HIGH; frequency += SCAN_STEP) begin
            fin = frequency;
            #0 if (margin_deg > most) begin most = margin_deg; best = frequency; end
        end
    endtask

    task automatic lock_range(output bit found, output real low, output real high);
        real start, edge_low, edge_high;
        bit locked;
        best_input(start);
        hold(start, locked);
        found = locked;
        if (!found) return;

        static_edge(start, -SCAN_STEP, edge_low);
        hold(edge_low - BRACKET, locked);
        if (locked) $fatal(1, "orpid_tb: locked %g GHz below the static low edge", BRACKET / 1e9);
        hold(edge_low + BRACKET, locked);
        if (!locked) $fatal(1, "orpid_tb: unlocked %g GHz above the static low edge", BRACKET / 1e9);
        bisect(edge_low + BRACKET, edge_low - BRACKET, low);

        static_edge(start, SCAN_STEP, edge_high);
        hold(edge_high + BRACKET, locked);
        if (locked) $fatal(1, "orpid_tb: locked %g GHz above the static high edge", BRACKET / 1e9);
        hold(edge_high - BRACKET, locked);
        if (!locked) $fatal(1, "orpid_tb: unlocked %g GHz below the static high edge", BRACKET / 1e9);
        bisect(edge_high - BRACKET, edge_high + BRACKET, high);
    endtask

    // +supply_step=V runs the model that far off its nominal supply; +band=0 leaves out the band points
    real supply_step;
    int band;

    initial begin
        bit locked, found;
        real frequency, low, high;
        if (!$value$plusargs("supply_step=%f", supply_step)) supply_step = 0.0;
        if (!$value$plusargs("band=%d", band)) band = 1;
        restart = 0;
        vcc = 0.0;
        fin = BAND_LOW;
        power_dbm = 0.0;
        wait (model.ready);
        vcc = model.vcc_nominal + supply_step;

        for (int p = 0; p < model.powers; p++) begin
            power_dbm = model.drive_power[p];
            for (int i = 0; band && BAND_LOW + i * BAND_STEP <= BAND_HIGH + 1.0; i++) begin
                frequency = BAND_LOW + i * BAND_STEP;
                hold(frequency, locked);
                $display("POINT %g %.3f %0d %.3f", power_dbm, frequency / 1e9, locked, margin_deg);
            end
            lock_range(found, low, high);
            if (found) $display("EDGES %g %.3f %.3f", power_dbm, low / 1e9, high / 1e9);
            else $display("EDGES %g none none", power_dbm);
        end
        $finish;
    end

endmodule
