// Drives the anosdm model with a sine or DC input and supply ripple, and writes its bitstream.
module anosdm_model_tb;

  localparam real PERIOD_NS = 1.0e9 / 5.12e6;
  localparam real PI = 3.14159265358979323846;

  logic clk = 1'b0;
  real u = 0.0;
  real ripple = 0.0;
  real ripple_q = 0.0;
  logic y;

  anosdm_model dut (.clk(clk), .u(u), .ripple(ripple), .ripple_q(ripple_q), .y(y));

  // RUN
  // The input and ripple of cycle n are applied half a period before its clock edge. A sine sits
  // on an exact bin of a record of `record` cycles, counted from the first cycle.
  initial begin
    string out;
    int fd, cycles, record, signal_bin;
    real amplitude_dbfs, dc, ripple_mv, ripple_hz, t;
    if (!$value$plusargs("out=%s", out)) $fatal(1, "no +out=FILE");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles=N");
    if (!$value$plusargs("record=%d", record)) record = 65536;
    if (!$value$plusargs("bin=%d", signal_bin)) signal_bin = 0;
    if (!$value$plusargs("dbfs=%f", amplitude_dbfs)) amplitude_dbfs = -6.0;
    if (!$value$plusargs("dc=%f", dc)) dc = 0.0;
    if (!$value$plusargs("ripple_mv=%f", ripple_mv)) ripple_mv = 0.0;
    if (!$value$plusargs("ripple_hz=%f", ripple_hz)) ripple_hz = 30.0e3;
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "cannot write %s", out);

    for (int n = 0; n < cycles; n++) begin
      t = n * PERIOD_NS * 1.0e-9;
      u = dc;
      if (signal_bin > 0) u += 10.0 ** (amplitude_dbfs / 20.0) * $sin(2.0 * PI * signal_bin * n / record);
      ripple = 1.0e-3 * ripple_mv * $sin(2.0 * PI * ripple_hz * t);
      ripple_q = 1.0e-3 * ripple_mv * $cos(2.0 * PI * ripple_hz * t);
      #(PERIOD_NS / 2.0) clk = 1'b1;
      #(PERIOD_NS / 2.0) clk = 1'b0;
      $fdisplay(fd, "%0d", y);
    end
    $fclose(fd);
    $finish;
  end

endmodule
