// Testbench of the pump model, with the output held or regulated by a bang-bang comparator.
`timescale 1ns / 1fs

module harvest_pump_tb;

  localparam int WINDOW = 100;  // half periods in the last 50 cycles

  real  vout = 0.0;
  real  iout, iin;
  logic run = 1'b0;

  harvest_pump dut (
    .vout (vout),
    .run  (run),
    .iout (iout),
    .iin  (iin)
  );

  // PLUSARGS
  function automatic real plusarg(input string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "harvest_pump_tb: plusarg +%s is missing", name);
    if (!dut.is_number(text))
      $fatal(1, "harvest_pump_tb: plusarg +%s is not a finite number: '%s'", name, text);
    return dut.to_real(text);
  endfunction

  // HELD OUTPUT
  task automatic held;
    vout = plusarg("vout");
    run = 1'b1;
    #1;
    $display("iout_ua = %.6g", iout * 1e6);
    $display("iin_ua = %.6g", iin * 1e6);
    $display("vth_eff_v = %.6g", dut.vth_eff);
    $display("v_max_v = %.6g", dut.v_max);
    $display("r_pmp_kohm = %.6g", dut.r_pmp * 1e-3);
  endtask

  // REGULATED OUTPUT
  // The comparator sees the level left by the previous half period, so run
  // is set before the step and the model's current is read at its end.
  task automatic regulate;
    real iload, vref, cout, cycles, half_period;
    real vout_min, vout_max, vout_sum;
    int  steps;

    iload  = plusarg("iload");
    vref   = plusarg("vref");
    cout   = plusarg("cout");
    cycles = plusarg("cycles");
    vout   = plusarg("vstart");
    if (iload < 0.0) $fatal(1, "harvest_pump_tb: plusarg +iload must not be negative: %g", iload);
    if (vref <= 0.0) $fatal(1, "harvest_pump_tb: plusarg +vref must be positive: %g", vref);
    if (cout <= 0.0) $fatal(1, "harvest_pump_tb: plusarg +cout must be positive: %g", cout);
    if (cycles != $floor(cycles) || cycles < WINDOW / 2 || cycles > 1.0e6)
      $fatal(1, "harvest_pump_tb: plusarg +cycles must be a whole number from %0d to 1e6: %g", WINDOW / 2, cycles);

    half_period = 1.0 / (2.0 * dut.freq);
    steps = 2 * $rtoi(cycles);
    vout_sum = 0.0;
    for (int step = 0; step < steps; step++) begin
      run = vout < vref;
      #(half_period * 1.0e9);
      vout += (iout - iload) * half_period / cout;
      if (step == steps - WINDOW) begin
        vout_min = vout;
        vout_max = vout;
      end
      if (step >= steps - WINDOW) begin
        if (vout < vout_min) vout_min = vout;
        if (vout > vout_max) vout_max = vout;
        vout_sum += vout;
      end
    end
    $display("vout_min_v = %.6g", vout_min);
    $display("vout_max_v = %.6g", vout_max);
    $display("vout_mean_v = %.6g", vout_sum / WINDOW);
  endtask

  initial begin
    string mode;
    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "harvest_pump_tb: plusarg +mode is missing");
    wait (dut.ready);
    if (mode == "held") held();
    else if (mode == "regulate") regulate();
    else $fatal(1, "harvest_pump_tb: plusarg +mode must be held or regulate, not '%s'", mode);
    $finish;
  end

endmodule
