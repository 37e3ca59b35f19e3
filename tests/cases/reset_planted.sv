`timescale 1ns/1ps

// The sequencer, renamed logmap_sequencer_core, with unknown values planted
// on its outputs: az before en is first driven low (not counted), code[3] for
// 10 ns between two clock edges in the second frame, and over floating once en
// falls the second time.
module logmap_sequencer (
  input  logic       clk,
  input  logic       en,
  input  logic       cmp,
  output logic       az,
  output logic       az_cmp,
  output logic       sel_in,
  output logic       pd_n,
  output logic       boost,
  output logic       pre,
  output logic       plate_zero,
  output logic       plate_low,
  output logic       plate_high,
  output logic       plate_ref,
  output logic       clamp,
  output logic [7:0] code,
  output wire        valid,
  output wire        over
);

  logic [7:0] core_code;
  logic       core_az, core_over;
  logic       plant_az = 1'b1, plant_code = 1'b0, plant_over = 1'b0;

  logmap_sequencer_core core (.clk, .en, .cmp, .az(core_az), .az_cmp, .sel_in, .pd_n, .boost, .pre,
                              .plate_zero, .plate_low, .plate_high, .plate_ref, .clamp, .code(core_code),
                              .valid, .over(core_over));

  assign az   = plant_az ? 1'bx : core_az;
  assign code = {core_code[7:4], plant_code ? 1'bx : core_code[3], core_code[2:0]};
  assign over = plant_over ? 1'bz : core_over;

  initial begin
    #5000 plant_az = 1'b0;
    #9000000 plant_code = 1'b1;
    #10 plant_code = 1'b0;
  end

  initial begin
    @(posedge en);
    @(negedge en);
    plant_over = 1'b1;
  end

endmodule
