// Retention self-test sequencer for the phegainram macro, on the macro's own clock.
module selftest_sequencer #(
  parameter int HOLD_WIDTH = 24
) (
  input  logic                  clock,
  input  logic                  reset,
  // TESTER SIDE
  input  logic                  start,
  input  logic                  test_mode,
  input  logic [15:0]           pattern,
  input  logic [HOLD_WIDTH-1:0] hold_cycles,
  output logic                  busy,
  output logic                  done,
  output logic [5:0]            fail_count,
  output logic                  first_fail_valid,
  output logic [3:0]            first_fail_address,
  output logic                  first_fail_pass,
  output logic [15:0]           first_fail_columns,
  // MACRO SIDE
  output logic [3:0]            ADDR,
  output logic                  RE,
  output logic                  WE,
  output logic [15:0]           DIN,
  output logic                  TM,
  input  logic [15:0]           DOUT
);

  // TM needs two idle cycles before the next access, and two after it falls
  localparam int SETTLE_CYCLES = 2;

  typedef enum logic [2:0] {IDLE, ENTER, WRITE, HOLD, READ, LEAVE} step_type;

  step_type               step;
  logic [15:0]            word;
  logic [HOLD_WIDTH-1:0]  hold;
  logic [HOLD_WIDTH-1:0]  count;
  logic                   pass;

  // READ PIPELINE
  // The macro samples a read at the edge after RE is set, and DOUT is compared one edge later
  logic                   read_sampled;
  logic [3:0]             read_row;
  logic                   read_pass;
  logic [15:0]            expected;

  assign expected = read_pass ? ~word : word;

  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      step               <= IDLE;
      word               <= '0;
      hold               <= '0;
      count              <= '0;
      pass               <= 1'b0;
      read_sampled       <= 1'b0;
      read_row           <= '0;
      read_pass          <= 1'b0;
      busy               <= 1'b0;
      done               <= 1'b0;
      fail_count         <= '0;
      first_fail_valid   <= 1'b0;
      first_fail_address <= '0;
      first_fail_pass    <= 1'b0;
      first_fail_columns <= '0;
      ADDR               <= '0;
      RE                 <= 1'b0;
      WE                 <= 1'b0;
      DIN                <= '0;
      TM                 <= 1'b0;
    end else begin
      read_sampled <= RE;
      read_row     <= ADDR;
      read_pass    <= pass;

      // COMPARE
      // An unknown DOUT takes the else branch in simulation and counts as a failure
      if (!read_sampled || DOUT == expected) begin
      end else begin
        fail_count <= fail_count + 6'd1;
        if (!first_fail_valid) begin
          first_fail_valid   <= 1'b1;
          first_fail_address <= read_row;
          first_fail_pass    <= read_pass;
          first_fail_columns <= DOUT ^ expected;
        end
      end

      // STEPS
      case (step)
        IDLE: if (start) begin
          step               <= ENTER;
          word               <= pattern;
          hold               <= hold_cycles;
          count              <= HOLD_WIDTH'(SETTLE_CYCLES - 1);
          pass               <= 1'b0;
          busy               <= 1'b1;
          done               <= 1'b0;
          fail_count         <= '0;
          first_fail_valid   <= 1'b0;
          first_fail_address <= '0;
          first_fail_pass    <= 1'b0;
          first_fail_columns <= '0;
          DIN                <= pattern;
          TM                 <= test_mode;
        end
        ENTER: if (count == '0) begin
          step <= WRITE;
          WE   <= 1'b1;
          ADDR <= '0;
        end else begin
          count <= count - 1'b1;
        end
        WRITE: if (ADDR == 4'd15) begin
          // Hold with the complement on the write bitlines, so that leaky cells fail (review R2)
          step  <= HOLD;
          WE    <= 1'b0;
          DIN   <= ~DIN;
          count <= (hold == '0) ? '0 : hold - 1'b1;
        end else begin
          ADDR <= ADDR + 4'd1;
        end
        HOLD: if (count == '0) begin
          step <= READ;
          RE   <= 1'b1;
          ADDR <= '0;
        end else begin
          count <= count - 1'b1;
        end
        READ: if (ADDR != 4'd15) begin
          ADDR <= ADDR + 4'd1;
        end else if (!pass) begin
          step <= WRITE;
          pass <= 1'b1;
          RE   <= 1'b0;
          WE   <= 1'b1;
          ADDR <= '0;
          DIN  <= ~word;
        end else begin
          step  <= LEAVE;
          RE    <= 1'b0;
          count <= HOLD_WIDTH'(SETTLE_CYCLES);
        end
        // TM falls one edge after the last read, once no access is in progress
        LEAVE: begin
          TM <= 1'b0;
          if (count == '0) begin
            step <= IDLE;
            busy <= 1'b0;
            done <= 1'b1;
          end else begin
            count <= count - 1'b1;
          end
        end
        default: step <= IDLE;
      endcase
    end
  end

endmodule
