`timescale 1ns / 1ps

// Read sequencer of the waveform memory. It wakes the servo from its preset and locks the chain
// in two parts: launches and comparisons on alternate edges for the capture range, then on every
// edge as in ACQUIRE, so READY rises with the starving bias under the load of the captured wave.
// It acquires until STOP, reads the 32 cells one at a time by address and returns through LOCK.
// The rising edge runs the states, and the falling edge times the detector release, the
// reset-to-read hand-over and VALID, so that no reset starts near the falling edge on which the
// host samples VOUT. The enable comes from the macro's power-down latch, which clears the
// synchroniser at once and is released only by the OFF output, so every low pulse on EN ends in
// a new WAKE.
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        stop,
    input  logic        trim,
    output logic        launch_en,
    output logic        ref_en,
    output logic        write_en,
    output logic        detector_reset,
    output logic        preset_en,
    output logic        input_en,
    output logic        amp_reset,
    output logic        bus_en,
    output logic        ready,
    output logic        valid,
    output logic [4:0]  addr,
    output logic [31:0] read_select_n,
    output logic        off
);

  // LOCK lengths from the lowest loop gain and the worst code-16 start
  localparam int WAKE_CYCLES = 8;
  localparam int COARSE_CYCLES = 6;
  localparam int FINE_CYCLES = 7;
  localparam int CELLS = 32;

  typedef enum logic [2:0] {
    OFF,
    WAKE,
    LOCK,
    ACQUIRE,
    DRAIN,
    READ
  } state_t;

  state_t     state;
  logic [1:0] en_sync;
  logic [5:0] count;
  logic [1:0] phase;
  logic [4:0] read_cell;
  logic       launched;
  logic       reset_rise;
  logic       reset_hold;
  logic       stop_seen;

  // The amplifier reset rises on a rising edge (reset_rise) and falls on a falling edge
  // (reset_hold), and the two never change together.
  assign amp_reset = reset_rise & reset_hold;

  // enable synchroniser, cleared while the latch holds the macro down
  logic sync_clear_n;
  assign sync_clear_n = rst_n & en;

  always_ff @(posedge clk or negedge sync_clear_n)
    if (!sync_clear_n) en_sync <= '0;
    else en_sync <= {en_sync[0], 1'b1};

  // latch release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) off <= 1'b1;
    else off <= !en_sync[1];

  // states, launches and references
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= OFF;
      count      <= '0;
      phase      <= '0;
      read_cell       <= '0;
      launch_en  <= 1'b0;
      ref_en     <= 1'b0;
      ready      <= 1'b0;
      bus_en     <= 1'b0;
      launched   <= 1'b0;
      stop_seen  <= 1'b0;
      reset_rise <= 1'b1;
    end else if (!en_sync[1]) begin
      state      <= OFF;
      count      <= '0;
      phase      <= '0;
      read_cell       <= '0;
      launch_en  <= 1'b0;
      ref_en     <= 1'b0;
      ready      <= 1'b0;
      bus_en     <= 1'b0;
      launched   <= 1'b0;
      stop_seen  <= 1'b0;
      reset_rise <= 1'b1;
    end else begin
      // The reference gate passes the edge one period after each launched edge.
      ref_en     <= launch_en;
      launched   <= (state == LOCK || state == ACQUIRE || state == DRAIN) && (launched || launch_en);
      reset_rise <= !(state == READ && phase != 2);

      case (state)
        OFF: begin
          state <= WAKE;
          count <= '0;
        end

        WAKE: begin
          count <= count + 1'b1;
          if (count == WAKE_CYCLES - 1) begin
            state     <= LOCK;
            count     <= '0;
            launch_en <= 1'b1;
          end
        end

        // TRIM keeps the servo open in the coarse part, so the count starts again when it is
        // dropped. The last coarse cycle carries the reference of the last alternate launch and
        // sets the launch for every edge after it.
        LOCK: begin
          count     <= trim ? '0 : count + 1'b1;
          launch_en <= (!trim && count >= COARSE_CYCLES - 1) || !launch_en;
          if (!trim && count == COARSE_CYCLES + FINE_CYCLES - 1) begin
            state     <= ACQUIRE;
            count     <= '0;
            ready     <= 1'b1;
            launch_en <= 1'b1;
          end
        end

        // STOP is taken on the third edge or after it, so the captured wave always follows a
        // whole wave launched on consecutive edges. A STOP on the first two edges is kept.
        ACQUIRE: begin
          if (count != 2) count <= count + 1'b1;
          stop_seen <= stop_seen || stop;
          if ((stop || stop_seen) && count == 2) begin
            state     <= DRAIN;
            count     <= '0;
            launch_en <= 1'b0;
            ready     <= 1'b0;
            stop_seen <= 1'b0;
          end
        end

        DRAIN: begin
          count <= count + 1'b1;
          if (count == 1) begin
            state  <= READ;
            count  <= '0;
            phase  <= '0;
            read_cell   <= '0;
            bus_en <= 1'b1;
          end
        end

        READ: begin
          phase <= (phase == 2) ? 2'd0 : phase + 1'b1;
          if (phase == 2) begin
            read_cell <= read_cell + 1'b1;
            if (read_cell == CELLS - 1) begin
              state     <= LOCK;
              bus_en    <= 1'b0;
              launch_en <= 1'b1;
            end
          end
        end

        default: state <= OFF;
      endcase
    end
  end

  // falling-edge outputs
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      detector_reset <= 1'b1;
      preset_en      <= 1'b0;
      input_en       <= 1'b0;
      write_en       <= 1'b0;
      reset_hold     <= 1'b1;
      valid          <= 1'b0;
      addr           <= '0;
      read_select_n  <= '1;
    end else begin
      preset_en <= en_sync[1] && (state == WAKE || trim && state == LOCK);

      // The last wave's write pulses end about 36 ns after its launch, so the input gate,
      // the write pulses and the detector stay on until the falling edge after the next one.
      input_en       <= state == LOCK || state == ACQUIRE || state == DRAIN && count == 0;
      write_en       <= state == LOCK || state == ACQUIRE || state == DRAIN && count == 0;
      detector_reset <= !((state == LOCK || state == ACQUIRE || state == DRAIN && count == 0) && launched);

      // Per cell: reset for the first half cycle, the read switch from the first falling
      // edge, VALID for the second cycle, so VALID falls 64 ns after the read switch closes.
      reset_hold <= state != READ || phase == 2;
      valid      <= state == READ && phase == 1;
      if (state == READ && phase == 0) addr <= read_cell;

      // One select per cell, active low. It changes on the falling edge that opens the reset,
      // while the read drivers still hold every read line low, and the drivers end the read
      // before the next reset, so the select itself can stay until the next cell's edge.
      if (state != READ) read_select_n <= '1;
      else if (phase == 0) read_select_n <= ~(32'd1 << read_cell);
    end
  end

endmodule
