`timescale 1ns / 1ps

// Vector ports for ngspice's d_cosim. The shim keeps each port in one 32-bit word, so the 32
// read selects have an output port of their own. The ports follow each other on the node list,
// each most significant bit first.
module sequencer_cosim (
    input  logic [4:0]  pins_in,
    output logic [15:0] pins_out,
    output logic [31:0] read_select_n
);

  // Each input keeps its last known level. The Icarus shim of ngspice 45 can turn an
  // unchanged input bit into x when an output changes, which Verilog would take as an edge.
  // The held levels start unknown and take the first known input 1 ps in, so a reset that
  // is low from time zero still makes the falling edge that the asynchronous reset needs.
  logic [4:0] pins;

  for (genvar bit_index = 0; bit_index < 5; bit_index++) begin : hold
    initial begin
      pins[bit_index] = 1'bx;
      #0.001;
      if (pins[bit_index] === 1'bx && (pins_in[bit_index] === 1'b0 || pins_in[bit_index] === 1'b1))
        pins[bit_index] = pins_in[bit_index];
    end
    always @(pins_in[bit_index])
      if (pins_in[bit_index] === 1'b0 || pins_in[bit_index] === 1'b1) pins[bit_index] = pins_in[bit_index];
  end

  sequencer sequencer (
      .clk           (pins[4]),
      .rst_n         (pins[3]),
      .en            (pins[2]),
      .stop          (pins[1]),
      .trim          (pins[0]),
      .launch_en     (pins_out[15]),
      .ref_en        (pins_out[14]),
      .write_en      (pins_out[13]),
      .detector_reset(pins_out[12]),
      .preset_en     (pins_out[11]),
      .input_en      (pins_out[10]),
      .amp_reset     (pins_out[9]),
      .bus_en        (pins_out[8]),
      .ready         (pins_out[7]),
      .valid         (pins_out[6]),
      .addr          (pins_out[5:1]),
      .read_select_n (read_select_n),
      .off           (pins_out[0])
  );

endmodule
