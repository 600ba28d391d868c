// Timed real-number model of the phegainram gain-cell macro.
`timescale 1ns/1ps

// PARAMETER FILE
// Read once at time 0 from +phegainram_parameters=PATH, one "name = value" a line, # comments.
// scripts/model.tcl writes it from the block simulations of a corner.
//
//   temperature_c              C      junction temperature, sets the thermal voltage U_T
//   storage_capacitance_ff     fF     C_SN of the drawn cell, MIM and wiring
//   written_one_v              V      SN after a write of 1
//   written_zero_v             V      SN after a write of 0
//   sense_threshold_v          V      SN above which a read returns 1 (where DOUT flips)
//   access_time_ns             ns     CLK edge to DOUT
//   channel_current_fa         fA     I_0, MW's weak-inversion current at V_GS = 0, V_SB = 0
//   subthreshold_slope_mv      mV     S, gate swing for a decade of channel current
//   body_coefficient_v_per_v   V/V    k_B, source-to-well voltage's share of the gate swing
//   early_voltage_v            V      V_A of the drain factor
//   junction_current_fa        fA     I_J, SN's junction leakage into the p-well, saturated

module phegainram #(
  parameter int WEAK_ROW = -1,
  parameter int WEAK_COLUMN = 0,
  parameter int WEAK_VALUE = 1,
  parameter real WEAK_FACTOR = 1.0
) (
  input  logic        CLK,
  input  logic [3:0]  ADDR,
  input  logic        RE,
  input  logic        WE,
  input  logic [15:0] DIN,
  input  logic        TM,
  output logic [15:0] DOUT,
  input  real         VDD,
  input  real         VDDH,
  input  real         VNEG,
  input  real         VREF,
  input  real         VSS
);

  localparam int ROWS = 16;
  localparam int COLUMNS = 16;
  localparam int CELLS = ROWS * COLUMNS;
  localparam real BOLTZMANN_V_PER_K = 8.617333e-5;

  // Largest SN move and largest relative change of its rate in one integration step
  localparam real STEP_V = 0.05;
  localparam real STEP_CHANGE = 0.2;
  // Distance from a held level within which a step may be implicit
  localparam real SETTLED_V = 1.0e-3;

  // CORNER PARAMETERS
  localparam int NAMES = 11;
  string parameter_names [NAMES] = '{
    "temperature_c", "storage_capacitance_ff", "written_one_v", "written_zero_v",
    "sense_threshold_v", "access_time_ns", "channel_current_fa", "subthreshold_slope_mv",
    "body_coefficient_v_per_v", "early_voltage_v", "junction_current_fa"
  };
  real temperature_c, storage_capacitance_ff, written_one_v, written_zero_v;
  real sense_threshold_v, access_time_ns, channel_current_fa, subthreshold_slope_mv;
  real body_coefficient_v_per_v, early_voltage_v, junction_current_fa;
  bit  parameters_read = 0;

  // In SI units for the law
  real thermal_voltage_v, capacitance_f, channel_current_a, slope_v, junction_current_a;

  // CELLS
  real    storage_node_v [CELLS];
  real    updated_ns [CELLS];
  logic   stored [CELLS];
  bit     known [CELLS];

  // APPLIED RAILS
  // The levels the cells have seen since their last update. A change brings every cell up to
  // date under the old levels before the new ones apply.
  logic [15:0] data_register;
  real  bitline_high_v, ground_v, well_v;
  logic test_mode;

  // ACCESS STATE
  logic [15:0] word;
  int access_cell;

  // LEAKAGE LAW
  // Current out of SN in amperes. MW conducts in weak inversion between SN and WBL, the lower
  // of the two being its source, with its gate at VNEG in a hold or at VSS in test mode and its
  // body on the VNEG p-well. SN's n+ diffusion leaks into that p-well:
  //   I_channel  = I_0 * 10^((V_G - V_S - k_B * (V_S - VNEG)) / S)
  //                    * (1 - exp(-V_DS / U_T)) * (1 + V_DS / V_A)
  //   I_junction = I_J * (1 - exp(-(V_SN - VNEG) / U_T))
  //   C_SN * dV_SN/dt = -(I_channel, signed from SN to WBL) - I_junction
  function automatic real leakage_a(real sn_v, real bitline_v, real gate_v, real factor);
    real source_v, drain_source_v, channel_a, junction_a;
    source_v = (sn_v < bitline_v) ? sn_v : bitline_v;
    drain_source_v = (sn_v < bitline_v) ? bitline_v - sn_v : sn_v - bitline_v;
    channel_a = factor * channel_current_a
        * 10.0 ** ((gate_v - source_v - body_coefficient_v_per_v * (source_v - well_v)) / slope_v)
        * (1.0 - $exp(-drain_source_v / thermal_voltage_v))
        * (1.0 + drain_source_v / early_voltage_v);
    junction_a = junction_current_a * (1.0 - $exp(-(sn_v - well_v) / thermal_voltage_v));
    return ((sn_v > bitline_v) ? channel_a : -channel_a) + junction_a;
  endfunction

  // dV_SN/dt in volts per nanosecond
  function automatic real drift(real sn_v, real bitline_v, real gate_v, real factor);
    return -leakage_a(sn_v, bitline_v, gate_v, factor) / capacitance_f * 1.0e-9;
  endfunction

  // Rate's derivative in SN, per nanosecond; never positive, since every term leaks SN toward
  // WBL or the well harder the further it stands from them
  function automatic real stiffness(real sn_v, real bitline_v, real gate_v, real factor);
    return (drift(sn_v + 1.0e-3, bitline_v, gate_v, factor)
          - drift(sn_v - 1.0e-3, bitline_v, gate_v, factor)) / 2.0e-3;
  endfunction

  // SN after a hold of duration_ns under fixed rails, by fourth-order Runge-Kutta. Steps are
  // limited by the move of SN and by the change of its rate. Within a millivolt of a level
  // held against WBL (the rate over its slope), a very leaky cell would need steps of well
  // under a nanosecond there, so take an implicit Euler step, stable at any length.
  function automatic real advance(real sn_v, real duration_ns, real bitline_v, real gate_v,
                                  real factor);
    real left_ns, step_ns, rate, slope, next_v, correction, k1, k2, k3, k4;
    left_ns = duration_ns;
    while (left_ns > 0.0) begin
      rate = drift(sn_v, bitline_v, gate_v, factor);
      slope = stiffness(sn_v, bitline_v, gate_v, factor);
      step_ns = left_ns;
      if (rate * step_ns > STEP_V) step_ns = STEP_V / rate;
      if (-rate * step_ns > STEP_V) step_ns = -STEP_V / rate;
      if (-slope * step_ns <= STEP_CHANGE || rate * rate > (SETTLED_V * slope) ** 2) begin
        if (-slope * step_ns > STEP_CHANGE) step_ns = -STEP_CHANGE / slope;
        k1 = rate;
        k2 = drift(sn_v + 0.5 * step_ns * k1, bitline_v, gate_v, factor);
        k3 = drift(sn_v + 0.5 * step_ns * k2, bitline_v, gate_v, factor);
        k4 = drift(sn_v + step_ns * k3, bitline_v, gate_v, factor);
        sn_v = sn_v + step_ns * (k1 + 2.0 * k2 + 2.0 * k3 + k4) / 6.0;
      end else begin
        // Newton on next_v = sn_v + step_ns * drift(next_v)
        next_v = sn_v;
        for (int i = 0; i < 30; i++) begin
          slope = stiffness(next_v, bitline_v, gate_v, factor);
          correction = (next_v - sn_v - step_ns * drift(next_v, bitline_v, gate_v, factor))
                     / (1.0 - step_ns * slope);
          next_v = next_v - correction;
          if (correction < 1.0e-9 && correction > -1.0e-9) break;
        end
        sn_v = next_v;
      end
      left_ns = left_ns - step_ns;
    end
    return sn_v;
  endfunction

  // CELL STATE
  function automatic real weakness(int index);
    if (WEAK_ROW >= 0 && index == WEAK_ROW * COLUMNS + WEAK_COLUMN
        && stored[index] === (WEAK_VALUE == 1 ? 1'b1 : 1'b0))
      return WEAK_FACTOR;
    return 1.0;
  endfunction

  // SN of a cell now, under the applied rails, without changing its state. Cells of a word
  // written together share their level, age and rails, so the last few integrations are kept
  // and reused until the rails change, which makes a retention search several times faster.
  localparam int KEPT = 4;
  real kept_start_v [KEPT], kept_ns [KEPT], kept_bitline_v [KEPT], kept_gate_v [KEPT];
  real kept_factor [KEPT], kept_end_v [KEPT];
  int  kept_next = 0;

  function automatic real present_v(int index);
    real duration_ns, bitline_v, gate_v, factor, end_v;
    if ($realtime <= updated_ns[index])
      return storage_node_v[index];
    duration_ns = $realtime - updated_ns[index];
    bitline_v = (data_register[index % COLUMNS] === 1'b1) ? bitline_high_v : ground_v;
    gate_v = (test_mode === 1'b1) ? ground_v : well_v;
    factor = weakness(index);
    for (int i = 0; i < KEPT; i++)
      if (kept_start_v[i] == storage_node_v[index] && kept_ns[i] == duration_ns
          && kept_bitline_v[i] == bitline_v && kept_gate_v[i] == gate_v
          && kept_factor[i] == factor)
        return kept_end_v[i];
    end_v = advance(storage_node_v[index], duration_ns, bitline_v, gate_v, factor);
    kept_start_v[kept_next] = storage_node_v[index];
    kept_ns[kept_next] = duration_ns;
    kept_bitline_v[kept_next] = bitline_v;
    kept_gate_v[kept_next] = gate_v;
    kept_factor[kept_next] = factor;
    kept_end_v[kept_next] = end_v;
    kept_next = (kept_next + 1) % KEPT;
    return end_v;
  endfunction

  // An unknown WBL or test mode through a hold leaves the cell unknown
  task automatic settle(int index);
    if (known[index] && $realtime > updated_ns[index]) begin
      if ($isunknown(data_register[index % COLUMNS]) || $isunknown(test_mode))
        known[index] = 0;
      else
        storage_node_v[index] = present_v(index);
    end
    updated_ns[index] = $realtime;
  endtask

  task automatic settle_column(int column);
    for (int row = 0; row < ROWS; row++) settle(row * COLUMNS + column);
  endtask

  task automatic settle_all();
    for (int index = 0; index < CELLS; index++) settle(index);
  endtask

  // Storage-node voltage of a written cell now, for benches and plots
  function automatic real storage_node(int row, int column);
    int index;
    index = row * COLUMNS + column;
    if (!known[index]) begin
      $error("phegainram: storage_node(%0d, %0d) asked of a cell that holds no known value",
             row, column);
      return 0.0;
    end
    return present_v(index);
  endfunction

  // PARAMETERS
  task automatic read_parameters();
    string path, line, text, name, rest;
    real value;
    real values [NAMES];
    int handle, number, cut, count, index;
    bit [NAMES-1:0] found;
    found = '0;
    number = 0;
    if (!$value$plusargs("phegainram_parameters=%s", path))
      $fatal(1, "phegainram: no +phegainram_parameters=PATH");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "phegainram: cannot open parameter file %s", path);
    while ($fgets(line, handle)) begin
      number++;
      text = line;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0) text = "";
          else text = line.substr(0, i - 1);
          break;
        end
      cut = -1;
      for (int i = 0; i < text.len(); i++)
        if (text[i] == "=") begin
          cut = i;
          break;
        end
      if (cut < 0) begin
        if ($sscanf(text, "%s", name) > 0)
          $fatal(1, "phegainram: %s line %0d: no 'name = value'", path, number);
        continue;
      end
      if (cut == 0 || $sscanf(text.substr(0, cut - 1), "%s %s", name, rest) != 1)
        $fatal(1, "phegainram: %s line %0d: unreadable name", path, number);
      if (cut == text.len() - 1)
        $fatal(1, "phegainram: %s line %0d: %s has no value", path, number, name);
      count = $sscanf(text.substr(cut + 1, text.len() - 1), "%f %s", value, rest);
      if (count != 1)
        $fatal(1, "phegainram: %s line %0d: unreadable value of %s", path, number, name);
      index = -1;
      for (int i = 0; i < NAMES; i++)
        if (name == parameter_names[i]) index = i;
      if (index < 0)
        $fatal(1, "phegainram: %s line %0d: unknown name %s", path, number, name);
      if (found[index])
        $fatal(1, "phegainram: %s line %0d: %s given twice", path, number, name);
      found[index] = 1;
      values[index] = value;
    end
    $fclose(handle);
    for (int i = 0; i < NAMES; i++)
      if (!found[i]) $fatal(1, "phegainram: %s has no %s", path, parameter_names[i]);
    temperature_c = values[0];
    storage_capacitance_ff = values[1];
    written_one_v = values[2];
    written_zero_v = values[3];
    sense_threshold_v = values[4];
    access_time_ns = values[5];
    channel_current_fa = values[6];
    subthreshold_slope_mv = values[7];
    body_coefficient_v_per_v = values[8];
    early_voltage_v = values[9];
    junction_current_fa = values[10];
    if (storage_capacitance_ff <= 0.0 || subthreshold_slope_mv <= 0.0 || early_voltage_v <= 0.0
        || access_time_ns <= 0.0 || channel_current_fa < 0.0 || junction_current_fa < 0.0
        || temperature_c <= -273.15)
      $fatal(1, "phegainram: %s: a capacitance, slope, voltage, time or current out of range",
             path);
    thermal_voltage_v = BOLTZMANN_V_PER_K * (temperature_c + 273.15);
    capacitance_f = storage_capacitance_ff * 1.0e-15;
    channel_current_a = channel_current_fa * 1.0e-15;
    junction_current_a = junction_current_fa * 1.0e-15;
    slope_v = subthreshold_slope_mv * 1.0e-3;
  endtask

  // POWER-UP
  initial begin
    if (WEAK_ROW < -1 || WEAK_ROW >= ROWS || WEAK_COLUMN < 0 || WEAK_COLUMN >= COLUMNS
        || (WEAK_VALUE != 0 && WEAK_VALUE != 1) || WEAK_FACTOR <= 0.0)
      $fatal(1, "phegainram: weak cell parameters out of range");
    DOUT = 'x;
    data_register = 'x;
    for (int i = 0; i < KEPT; i++) kept_ns[i] = -1.0;
    for (int index = 0; index < CELLS; index++) begin
      storage_node_v[index] = 0.0;
      updated_ns[index] = 0.0;
      stored[index] = 1'bx;
      known[index] = 0;
    end
    read_parameters();
    parameters_read = 1;
    bitline_high_v = VDD;
    ground_v = VSS;
    well_v = VNEG;
    test_mode = TM;
  end

  // RAILS AND TEST MODE
  always @(VDD or VSS or VNEG or TM) begin
    if (parameters_read) begin
      settle_all();
      for (int i = 0; i < KEPT; i++) kept_ns[i] = -1.0;
      bitline_high_v = VDD;
      ground_v = VSS;
      well_v = VNEG;
      test_mode = TM;
    end
  end

  // ACCESS
  // WE has priority over RE. The data register loads DIN in write and idle cycles only.
  always @(posedge CLK) begin
    // An edge in the same instant as power-up waits for the parameter file
    wait (parameters_read);

    if (WE !== 1'b1 && ($isunknown(WE) || $isunknown(RE))) begin
      // A possible write to an unknown row: every cell, the register and DOUT become unknown
      settle_all();
      for (int index = 0; index < CELLS; index++) known[index] = 0;
      data_register = 'x;
      DOUT <= #(access_time_ns) 'x;
    end else begin
      // A held DIN costs one compare a cycle, which keeps clocked holds fast
      if ((WE === 1'b1 || RE === 1'b0) && data_register !== DIN)
        for (int column = 0; column < COLUMNS; column++)
          if (data_register[column] !== DIN[column]) begin
            settle_column(column);
            data_register[column] = DIN[column];
          end

      if (WE === 1'b1) begin
        for (int row = 0; row < ROWS; row++)
          if ($isunknown(ADDR) || row == ADDR)
            for (int column = 0; column < COLUMNS; column++) begin
              access_cell = row * COLUMNS + column;
              stored[access_cell] = $isunknown(ADDR) ? 1'bx : DIN[column];
              known[access_cell] = !$isunknown(stored[access_cell]);
              storage_node_v[access_cell] =
                  (stored[access_cell] === 1'b1) ? written_one_v : written_zero_v;
              updated_ns[access_cell] = $realtime;
            end
      end else if (RE === 1'b1) begin
        for (int column = 0; column < COLUMNS; column++) begin
          if ($isunknown(ADDR)) begin
            word[column] = 1'bx;
          end else begin
            access_cell = ADDR * COLUMNS + column;
            settle(access_cell);
            // SENSING: a 1 where V_SN > V_threshold
            word[column] =
                known[access_cell] ? (storage_node_v[access_cell] > sense_threshold_v) : 1'bx;
          end
        end
        DOUT <= #(access_time_ns) word;
      end
    end
  end

endmodule
