// Real-number model of the analog channel: photodiode node, reference selector and comparator.
`timescale 1ns / 1ps

module channel_model #(
  parameter real PHOTODIODE_CAPACITANCE = 30e-15,  // F, bench photodiode
  parameter real DARK_CURRENT           = 100e-15, // A, bench photodiode
  parameter real VREF1                  = 0.6,
  parameter real VREF2                  = 0.2,
  parameter real MAX_STEP               = 10000.0, // ns
  parameter real LEAST_STEP             = 0.001,   // ns
  parameter real TRIP_TOLERANCE         = 1.0e-6,  // V
  parameter int  TABLE_SIZE             = 1024
) (
  input  logic rst,
  input  logic sel,
  input  real  photocurrent,  // A
  output logic comp,
  output real  pd,            // V
  output real  vsel           // V
);

  // PARAMETER TABLES
  real fixed_v [0:TABLE_SIZE-1], fixed_q [0:TABLE_SIZE-1];
  real input_x [0:TABLE_SIZE-1], input_q [0:TABLE_SIZE-1];
  real leak_v  [0:TABLE_SIZE-1], leak_i  [0:TABLE_SIZE-1];
  real reset_i [0:TABLE_SIZE-1], reset_v [0:TABLE_SIZE-1];
  int  fixed_size, input_size, leak_size, reset_size;

  real trip_offset [1:2], trip_lag [1:2], noise [1:2];
  real recovery_delay;  // s

  // Pixel mismatch, zero unless drawn
  real sigma_fixed_charge, sigma_trip_offset_1, sigma_offset_difference, sigma_reset_level;
  real charge_scale, offset_shift [1:2], reset_shift;

  // STATE
  real    charge;        // C, node charge on the scale of the tables
  real    last_update;   // ns
  real    slope;         // V/s, rate of fall of pd
  real    normal_draw;   // threshold noise of the armed trip, in sigmas
  real    noise_scale;   // 0 with +no_noise, for fixed-pattern figures
  logic   rise_pending;
  logic   held;          // rst over the interval since the last update
  integer noise_seed, mismatch_seed;
  string  parameter_file;
  logic   ready = 1'b0;

  // TABLE LOOK-UP
  function automatic real interpolate(input int size, input int which, input real at);
    int  low, high, middle;
    real x0, x1, y0, y1;
    low  = 0;
    high = size - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (key_of(which, middle) > at) high = middle;
      else                            low  = middle;
    end
    x0 = key_of(which, low);
    x1 = key_of(which, high);
    y0 = value_of(which, low);
    y1 = value_of(which, high);
    return y0 + (y1 - y0) * (at - x0) / (x1 - x0);
  endfunction

  function automatic real key_of(input int which, input int index);
    case (which)
      0: return fixed_v[index];
      1: return input_x[index];
      2: return leak_v[index];
      default: return $ln(reset_i[index]);
    endcase
  endfunction

  function automatic real value_of(input int which, input int index);
    case (which)
      0: return fixed_q[index];
      1: return input_q[index];
      2: return leak_i[index];
      default: return reset_v[index];
    endcase
  endfunction

  // NODE CHARGE
  // Q = Q_fixed(pd) + q_in(pd - vsel) + C_pd * pd. The pair's input charge
  // follows pd - vsel, so the charge that it releases at the reference
  // switch is taken back as pd approaches the new reference.
  function automatic real node_charge(input real v, input real reference);
    return charge_scale * interpolate(fixed_size, 0, v)
         + interpolate(input_size, 1, v - reference)
         + PHOTODIODE_CAPACITANCE * v;
  endfunction

  function automatic real node_capacitance(input real v, input real reference);
    return (node_charge(v + 1e-3, reference) - node_charge(v - 1e-3, reference)) / 2e-3;
  endfunction

  // pd from the node charge, by bisection, since Q rises with pd
  function automatic real node_voltage(input real q, input real reference);
    real low, high, middle;
    low  = fixed_v[0];
    high = fixed_v[fixed_size - 1];
    repeat (48) begin
      middle = 0.5 * (low + high);
      if (node_charge(middle, reference) > q) high = middle;
      else                                    low  = middle;
    end
    return 0.5 * (low + high);
  endfunction

  function automatic real discharge_current(input real v);
    return photocurrent + DARK_CURRENT + interpolate(leak_size, 2, v);
  endfunction

  // Below the lowest characterised current the reset ends before the
  // switch reaches its subthreshold equilibrium, so the level is held.
  function automatic real reset_level(input real current);
    real at;
    at = $ln(current > reset_i[0] ? current : reset_i[0]);
    if (at > $ln(reset_i[reset_size - 1])) at = $ln(reset_i[reset_size - 1]);
    return interpolate(reset_size, 3, at) + reset_shift;
  endfunction

  // COMPARATOR
  function automatic int reference_index();
    return sel ? 2 : 1;
  endfunction

  // Trip point of x = pd - vsel for the present slope, delay and noise included
  function automatic real threshold();
    int k;
    k = reference_index();
    return trip_offset[k] + offset_shift[k] - trip_lag[k] * $sqrt(slope > 0.0 ? slope : 0.0)
         + noise_scale * noise[k] * normal_draw;
  endfunction

  // Standard normal draws from the two seeded streams
  function automatic real noise_normal();
    return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real mismatch_normal();
    return $dist_normal(mismatch_seed, 0, 1000000) / 1.0e6;
  endfunction

  // PARAMETER FILE
  task automatic load_parameters(input string path);
    integer fd, status;
    string  key;
    real    first, second;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "channel_model: cannot open %s", path);
    fixed_size = 0; input_size = 0; leak_size = 0; reset_size = 0;
    recovery_delay = -1.0;
    sigma_fixed_charge = 0.0; sigma_trip_offset_1 = 0.0;
    sigma_offset_difference = 0.0; sigma_reset_level = 0.0;
    foreach (trip_offset[k]) begin
      trip_offset[k] = 1.0e9; trip_lag[k] = 1.0e9; noise[k] = 1.0e9;
    end
    forever begin
      status = $fscanf(fd, "%s", key);
      if (status != 1) break;
      if (key == "fixed_charge" || key == "input_charge" || key == "leakage" || key == "reset_level") begin
        status = $fscanf(fd, "%f %f", first, second);
        if (status != 2) $fatal(1, "channel_model: short %s row in %s", key, path);
        if (key == "fixed_charge") begin
          fixed_v[fixed_size] = first; fixed_q[fixed_size] = second; fixed_size++;
        end else if (key == "input_charge") begin
          input_x[input_size] = first; input_q[input_size] = second; input_size++;
        end else if (key == "leakage") begin
          leak_v[leak_size] = first; leak_i[leak_size] = second; leak_size++;
        end else begin
          reset_i[reset_size] = first; reset_v[reset_size] = second; reset_size++;
        end
      end else begin
        status = $fscanf(fd, "%f", first);
        if (status != 1) $fatal(1, "channel_model: no value for %s in %s", key, path);
        if      (key == "trip_offset_1")           trip_offset[1] = first;
        else if (key == "trip_offset_2")           trip_offset[2] = first;
        else if (key == "trip_lag_1")              trip_lag[1] = first;
        else if (key == "trip_lag_2")              trip_lag[2] = first;
        else if (key == "noise_1")                 noise[1] = first;
        else if (key == "noise_2")                 noise[2] = first;
        else if (key == "recovery_delay")          recovery_delay = first;
        else if (key == "sigma_fixed_charge")      sigma_fixed_charge = first;
        else if (key == "sigma_trip_offset_1")     sigma_trip_offset_1 = first;
        else if (key == "sigma_offset_difference") sigma_offset_difference = first;
        else if (key == "sigma_reset_level")       sigma_reset_level = first;
        else $fatal(1, "channel_model: unknown key %s in %s", key, path);
      end
    end
    $fclose(fd);
    if (fixed_size < 2 || input_size < 2 || leak_size < 2 || reset_size < 1)
      $fatal(1, "channel_model: a table in %s has too few rows", path);
    if (reset_size == 1) begin
      reset_i[1] = reset_i[0] * 10.0; reset_v[1] = reset_v[0]; reset_size = 2;
    end
    foreach (trip_offset[k])
      if (trip_offset[k] > 1.0e8 || trip_lag[k] > 1.0e8 || noise[k] > 1.0e8)
        $fatal(1, "channel_model: trip parameters of reference %0d missing in %s", k, path);
    if (recovery_delay < 0.0) $fatal(1, "channel_model: recovery_delay missing in %s", path);
  endtask

  // A new pixel of the array: mismatch drawn from the characterised sigmas
  task automatic draw_pixel();
    real common;
    charge_scale    = 1.0 + sigma_fixed_charge * mismatch_normal();
    common          = sigma_trip_offset_1 * mismatch_normal();
    offset_shift[1] = common;
    offset_shift[2] = common + sigma_offset_difference * mismatch_normal();
    reset_shift     = sigma_reset_level * mismatch_normal();
  endtask

  // TIME STEP
  // Each step covers half the predicted time to the trip, so the node's
  // capacitance may change along the way without a step overshooting it.
  // Crossing times come to TRIP_TOLERANCE over the slope, not to a grid.
  function automatic real next_step();
    real step;
    if (rst || !comp) return MAX_STEP;
    step = 0.5 * (pd - vsel - threshold()) / (slope > 0.0 ? slope : 1.0e-3) * 1.0e9;
    if (step < LEAST_STEP) return LEAST_STEP;
    return step < MAX_STEP ? step : MAX_STEP;
  endfunction

  task automatic advance();
    real elapsed, reference;
    elapsed = ($realtime - last_update) * 1.0e-9;
    last_update = $realtime;
    reference = sel ? VREF2 : VREF1;

    // Node: held while rst was or is high, else discharged, at constant
    // charge through the reference switch
    if (rst || held)
      charge = node_charge(reset_level(photocurrent), reference);
    else
      charge -= discharge_current(pd) * elapsed;
    held  = rst;
    vsel  = reference;
    pd    = node_voltage(charge, vsel);
    slope = rst ? 0.0 : discharge_current(pd) / node_capacitance(pd, vsel);

    // Comparator
    if (comp && !rst && pd - vsel - threshold() <= TRIP_TOLERANCE) begin
      comp = 1'b0;
    end else if (!comp && !rise_pending && pd - vsel > threshold() + 0.01) begin
      rise_pending = 1'b1;
      comp <= #(recovery_delay * 1.0e9) 1'b1;
    end
  endtask

  always @(posedge comp) begin
    rise_pending = 1'b0;
    normal_draw  = noise_normal();
  end

  // STARTUP
  initial begin
    if (!$value$plusargs("parameters=%s", parameter_file)) parameter_file = "parameters.txt";
    if (!$value$plusargs("noise_seed=%d", noise_seed)) noise_seed = 1;
    if (!$value$plusargs("mismatch_seed=%d", mismatch_seed)) mismatch_seed = 1;
    noise_scale = $test$plusargs("no_noise") ? 0.0 : 1.0;
    load_parameters(parameter_file);
    charge_scale = 1.0;
    offset_shift[1] = 0.0;
    offset_shift[2] = 0.0;
    reset_shift = 0.0;
    normal_draw = noise_normal();
    rise_pending = 1'b0;
    held = rst;
    comp = 1'b1;
    last_update = 0.0;
    vsel = VREF1;
    pd = reset_level(photocurrent);
    charge = node_charge(pd, vsel);
    slope = 0.0;
    ready = 1'b1;
  end

  // EVENT LOOP
  always begin
    wait (ready);
    fork
      #(next_step());
      @(rst or sel or photocurrent or comp);
    join_any
    disable fork;
    advance();
  end

endmodule
