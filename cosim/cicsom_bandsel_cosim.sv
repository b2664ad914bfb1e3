// cicsom_bandsel_cosim: the band-select logic (rtl/cicsom_bandsel.sv) as ngspice's d_cosim sees it.
// Simulation only: it is the inside of the ideal boundary between the transistors and the logic,
// never synthesised.
//
// ngspice's adc_bridge reports a node between its two thresholds (1/3 and 2/3 of the supply) as
// unknown; d_cosim passes that to Icarus, where 0 -> x -> 1 is two rising edges at one instant and
// would clock a register twice. Each input therefore keeps its last known level while the bridge
// says unknown, as an input with hysteresis does; only the bridge's 0 and 1 reach the logic.
// d_cosim maps the instance's input vector to this module's inputs in port order, and its output
// vector to the outputs: [clk en auto band edet] -> [bsel lock].
`timescale 1ns/1ps

module cicsom_bandsel_cosim (
  input  logic clk_b,   // CLK, from the boundary's input buffer
  input  logic en_b,    // EN
  input  logic auto_b,  // AUTO
  input  logic band_b,  // BAND
  input  logic edet_b,  // the lock detector's output
  output logic bsel,    // band bit, to the boundary's driver
  output logic lock     // LOCK, to the boundary's driver
);
  // ngspice's Icarus shim puts every input's level at time zero on its port (0, or the bridge's
  // first level) before any process here waits on the port, and later sends an input only when it
  // changes; the copying processes below therefore miss the level at time zero. Each input starts
  // unknown and, 1 ps into the run, takes its port's level unless the bridge has changed it since
  // (a port the bridge reports unknown then is taken as 0). EN low at the start is then a falling
  // edge after every register's process is waiting on it, and asserts the logic's asynchronous
  // reset; EN high from time zero reaches the logic high, with no reset.
  logic clk, en, auto_i, band, edet;
  initial begin
    #0.001;
    if (clk    === 1'bx) clk    = (clk_b  === 1'b1);
    if (en     === 1'bx) en     = (en_b   === 1'b1);
    if (auto_i === 1'bx) auto_i = (auto_b === 1'b1);
    if (band   === 1'bx) band   = (band_b === 1'b1);
    if (edet   === 1'bx) edet   = (edet_b === 1'b1);
  end

  always @(clk_b)  if (clk_b  === 1'b0 || clk_b  === 1'b1) clk    = clk_b;
  always @(en_b)   if (en_b   === 1'b0 || en_b   === 1'b1) en     = en_b;
  always @(auto_b) if (auto_b === 1'b0 || auto_b === 1'b1) auto_i = auto_b;
  always @(band_b) if (band_b === 1'b0 || band_b === 1'b1) band   = band_b;
  always @(edet_b) if (edet_b === 1'b0 || edet_b === 1'b1) edet   = edet_b;

  cicsom_bandsel u_bandsel (
    .clk(clk), .en(en), .auto(auto_i), .band(band), .edet(edet), .bsel(bsel), .lock(lock)
  );
endmodule
