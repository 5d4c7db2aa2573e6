// Laurel-Balance loop model

`timescale 1ns / 1ps

module laurel_loop (
  input  logic a,
  input  logic b,
  input  real  x,
  output real  vout,
  output real  charge_a,
  output real  charge_b
);

  // The step is fixed, and every node moves once a step, half a step after
  // each multiple of it, so inputs that change on a whole step are read cleanly.
  parameter real STEP_NS = 5.0;
  localparam real DT = STEP_NS * 1e-9;
  localparam int TABLE_SIZE = 1000;

  // parameters from model/parameters.py
  real vs, vr_dc, vr_resistance;
  real sensor_c0, stray_a, stray_b, cap_n, cap_c, cap_p, cap_m, cap_h, cap_o, cap_vr, cap_load;
  real ota_gm, ota_source, ota_sink, ota_low, ota_high;
  real buffer_tau, buffer_rise, buffer_fall;
  real timer_delay;

  // the OTA's input error against its output, and the buffer's output against its input
  localparam int OTA_ERROR = 0, BUFFER_OUTPUT = 1;
  real table_x [0:1][0:TABLE_SIZE-1];
  real table_y [0:1][0:TABLE_SIZE-1];
  int  table_count [0:1];
  real table_spacing [0:1];

  // node voltages and floating charges
  real va, vb, vn, vp, vm, vo, vh, vr;
  real charge_n, charge_p;
  real c1, c2;

  // switches and the clock-loss timer
  logic z, zc, zr, za, zp, s, si;
  logic z_was, zc_was, za_was, zp_was, si_was;
  logic [1:0] phase;
  real timer;
  logic force_a;

  function automatic real clip(input real value, input real low, input real high);
    clip = value < low ? low : (value > high ? high : value);
  endfunction

  // a table on its even grid, held at its end values beyond it
  function automatic real lookup(input int which, input real level);
    int index;
    real place;
    place = (level - table_x[which][0]) / table_spacing[which];
    if (place <= 0) return table_y[which][0];
    if (place >= table_count[which] - 1) return table_y[which][table_count[which]-1];
    index = $rtoi(place);
    return table_y[which][index] + (place - index) * (table_y[which][index+1] - table_y[which][index]);
  endfunction

  // OTA output current, limited by its tail and fold currents
  // The error term moves the zero of the current with the output voltage.
  function automatic real ota_current(input real plus, input real minus, input real output_v);
    real drive, current;
    drive = plus - minus + lookup(OTA_ERROR, output_v);
    if (drive >= 0) current = ota_source * $tanh(ota_gm * drive / ota_source);
    else current = ota_sink * $tanh(ota_gm * drive / ota_sink);
    if (output_v >= ota_high && current > 0) current = 0;
    if (output_v <= ota_low && current < 0) current = 0;
    return current;
  endfunction

  task automatic stop(input string path, input string message);
    $display("laurel_loop: %0s: %0s", path, message);
    $fatal(1);
  endtask

  // read one table, whose rows must lie on an even grid
  task automatic read_table(input int fd, input string path, input int which, input int count);
    real first, second;
    string line;
    if (count < 2 || count > TABLE_SIZE) stop(path, "a table is too short or too long");
    for (int row = 0; row < count; row++) begin
      if (!$fgets(line, fd) || $sscanf(line, "%f %f", first, second) != 2)
        stop(path, "a table row is not two numbers");
      table_x[which][row] = first;
      table_y[which][row] = second;
    end
    table_count[which] = count;
    table_spacing[which] = (table_x[which][count-1] - table_x[which][0]) / (count - 1);
    for (int row = 1; row < count; row++)
      if ($abs(table_x[which][row] - table_x[which][0] - row * table_spacing[which]) > 1e-3 * table_spacing[which])
        stop(path, "a table is not evenly spaced");
  endtask

  // read the parameter file, +parameters=PATH, where a line that begins with # is a comment
  task automatic read_parameters;
    string path, line;
    int fd;
    reg [8*40-1:0] name;
    real value;
    if (!$value$plusargs("parameters=%s", path)) path = "model_parameters.txt";
    fd = $fopen(path, "r");
    if (fd == 0) stop(path, "cannot open");
    table_count[OTA_ERROR] = 0;
    table_count[BUFFER_OUTPUT] = 0;
    while ($fgets(line, fd)) begin
      if (line.len() == 0 || line[0] == "#") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) stop(path, "unreadable line");
      else begin
        case (name)
          "vs": vs = value;
          "vr_v": vr_dc = value;
          "vr_resistance_ohm": vr_resistance = value;
          "sensor_c0_f": sensor_c0 = value;
          "stray_a_f": stray_a = value;
          "stray_b_f": stray_b = value;
          "cap_n_f": cap_n = value;
          "cap_c_f": cap_c = value;
          "cap_p_f": cap_p = value;
          "cap_m_f": cap_m = value;
          "cap_h_f": cap_h = value;
          "cap_o_f": cap_o = value;
          "cap_vr_f": cap_vr = value;
          "cap_load_f": cap_load = value;
          "ota_gm_s": ota_gm = value;
          "ota_source_a": ota_source = value;
          "ota_sink_a": ota_sink = value;
          "ota_low_v": ota_low = value;
          "ota_high_v": ota_high = value;
          "buffer_tau_s": buffer_tau = value;
          "buffer_rise_v_per_s": buffer_rise = value;
          "buffer_fall_v_per_s": buffer_fall = value;
          "timer_delay_s": timer_delay = value;
          "ota_error": read_table(fd, path, OTA_ERROR, $rtoi(value));
          "buffer_output": read_table(fd, path, BUFFER_OUTPUT, $rtoi(value));
          default: stop(path, "unknown parameter");
        endcase
      end
    end
    $fclose(fd);
    if (table_count[OTA_ERROR] == 0 || table_count[BUFFER_OUTPUT] == 0 || ota_gm <= 0 || ota_source <= 0
        || ota_sink <= 0 || buffer_tau <= 0 || vs <= 0 || vr_resistance <= 0 || cap_o <= 0)
      stop(path, "parameters are missing");
  endtask

  // switches of each sub-phase (A B = 10 a, 11 p, 01 c, 00 i)
  // bits of {z, zc, zr, za, zp, s, si}: break order za, zp, si, zr, zc, s, z and make
  // order z, then zc with zr, za, zp, s, si, as in the interlock table
  localparam logic [20:0] BREAK_ORDER = {3'd6, 3'd1, 3'd5, 3'd4, 3'd0, 3'd2, 3'd3};
  localparam logic [41:0] MAKE_ORDER = {7'b0000001, 7'b0000010, 7'b0000100, 7'b0001000, 7'b0110000, 7'b1000000};

  function automatic logic [6:0] switches_of(input logic [1:0] sub_phase);
    case (sub_phase)
      2'b10: return 7'b1111000;   // z zc zr za
      2'b11: return 7'b1110100;   // z zc zr zp
      2'b01: return 7'b0000110;   // s zp
      default: return 7'b0000011; // s si
    endcase
  endfunction

  // z closes: the pads join vout while N and P float on their charges
  task automatic join_pads;
    real m11, m12, m22, m23, m33, r1, r2, r3, det;
    m11 = stray_a + stray_b + cap_load + c1 + c2;
    m12 = -(c1 + c2);
    m22 = c1 + c2 + cap_n + cap_c;
    m23 = -cap_c;
    m33 = cap_c + cap_p;
    r1 = stray_a * va + stray_b * vb + cap_load * vout + c1 * (va - vn) + c2 * (vb - vn);
    r2 = charge_n;
    r3 = charge_p;
    det = m11 * (m22 * m33 - m23 * m23) - m12 * m12 * m33;
    vout = (r1 * (m22 * m33 - m23 * m23) - m12 * (r2 * m33 - m23 * r3)) / det;
    vn = (m11 * (r2 * m33 - m23 * r3) - r1 * m12 * m33) / det;
    vp = (r3 - m23 * vn) / m33;
    va = vout;
    vb = vout;
  endtask

  // zc and zr close together: N joins vout and the pads, P joins VR
  task automatic join_n_p;
    real ground_i, ground_r, charge_i, charge_r, det;
    ground_i = stray_a + stray_b + cap_n + cap_load;
    ground_r = cap_p + cap_vr;
    charge_i = stray_a * va + stray_b * vb + cap_n * vn + cap_load * vout + cap_c * (vn - vp);
    charge_r = cap_p * vp + cap_vr * vr + cap_c * (vp - vn);
    det = (ground_i + cap_c) * (ground_r + cap_c) - cap_c * cap_c;
    vout = (charge_i * (ground_r + cap_c) + cap_c * charge_r) / det;
    vr = (charge_r * (ground_i + cap_c) + cap_c * charge_i) / det;
    vn = vout;
    vp = vr;
  endtask

  // solve N and P from their charges with the pads where they are
  task automatic float_n_p;
    real total_n, total_p, right_n, det;
    total_n = c1 + c2 + cap_n + cap_c;
    total_p = cap_c + cap_p;
    right_n = charge_n + c1 * va + c2 * vb;
    if (!zc && !zr) begin
      det = total_n * total_p - cap_c * cap_c;
      vn = (total_p * right_n + cap_c * charge_p) / det;
      vp = (cap_c * right_n + total_n * charge_p) / det;
    end else if (!zc) begin
      vn = (right_n + cap_c * vp) / total_n;
    end else if (!zr) begin
      vp = (charge_p + cap_c * vn) / total_p;
    end
  endtask

  // one step of every node
  task automatic advance;
    logic [6:0] on, target;
    real current;

    // decode the sub-phase with the timer's override
    timer = a ? 0.0 : timer + DT;
    force_a = !a && timer >= timer_delay;
    phase = {a | force_a, b & !force_a};

    // The interlocks take one switch, or the pair zc and zr, a step: every
    // switch that must open does so first, then those that must close, in order.
    target = switches_of(phase);
    on = {z, zc, zr, za, zp, s, si};
    if ((on & ~target) != 0) begin
      for (int rank = 0; rank < 7; rank++)
        if (on[BREAK_ORDER[3*rank +: 3]] && !target[BREAK_ORDER[3*rank +: 3]]) begin
          on[BREAK_ORDER[3*rank +: 3]] = 0;
          break;
        end
    end else if (on != target) begin
      for (int rank = 0; rank < 6; rank++)
        if ((MAKE_ORDER[7*rank +: 7] & target & ~on) != 0) begin
          on = on | (MAKE_ORDER[7*rank +: 7] & target);
          break;
        end
    end
    {z, zc, zr, za, zp, s, si} = on;

    // update the gaps
    c1 = sensor_c0 / (1.0 - x);
    c2 = sensor_c0 / (1.0 + x);

    // drive or float the pads, N and P
    if (z && !z_was) join_pads();
    if (zc && !zc_was) join_n_p();
    if (z) begin
      va = vout;
      vb = vout;
    end
    if (s) begin
      va = vs;
      vb = 0.0;
    end
    // With zr on, N moving on vout pulls VR through Cc.
    if (zc) begin
      if (zr) vr = vr + cap_c * (vout - vn) / (cap_vr + cap_p + cap_c);
      vn = vout;
    end
    if (zr) vp = vr;
    float_n_p();
    charge_n = (c1 + c2 + cap_n + cap_c) * vn - cap_c * vp - c1 * va - c2 * vb;
    charge_p = (cap_c + cap_p) * vp - cap_c * vn;

    // share the charge of O as it joins M, vout or H
    if (za && !za_was) vm = (cap_m * vm + cap_o * vo) / (cap_m + cap_o);
    if (zp && !zp_was) vout = (cap_load * vout + cap_o * vo) / (cap_load + cap_o);
    if (si && !si_was) vh = (cap_h * vh + cap_o * vo) / (cap_h + cap_o);

    // integrate the OTA current onto C3, C4 or O alone, or hold O on vout through SP
    if (za) begin
      current = ota_current(vp, vm, vm);
      vm = clip(vm + current * DT / (cap_m + cap_o), ota_low, ota_high);
      vo = vm;
    end else if (si) begin
      current = ota_current(vp, vm, vh);
      vh = clip(vh + current * DT / (cap_h + cap_o), ota_low, ota_high);
      vo = vh;
    end else if (zp) begin
      vo = vout;
    end else begin
      current = ota_current(vp, vm, vo);
      vo = clip(vo + current * DT / cap_o, ota_low, ota_high);
    end

    // follow H through the buffer's transfer, time constant and slew
    vout = vout + clip((lookup(BUFFER_OUTPUT, vh) - vout) * clip(DT / buffer_tau, 0.0, 1.0),
                       -buffer_fall * DT, buffer_rise * DT);

    // relax VR towards its divider
    vr = vr + (vr_dc - vr) * DT / (vr_resistance * (cap_vr + (zr ? cap_p + cap_c : 0.0)));
    if (zr) vp = vr;

    // report the gap charges
    charge_a = c1 * (va - vn);
    charge_b = c2 * (vn - vb);

    z_was = z;
    zc_was = zc;
    za_was = za;
    zp_was = zp;
    si_was = si;
  endtask

  // start in sub-phase a, with H preset for x as the benches do
  initial begin
    read_parameters();
    #(STEP_NS / 2.0);
    vr = vr_dc;
    vp = vr_dc;
    vm = vr_dc;
    vh = clip((1.0 + x) * vs / 2.0, ota_low, ota_high);
    vout = lookup(BUFFER_OUTPUT, vh);
    vo = vm;
    va = vout;
    vb = vout;
    vn = vout;
    charge_a = 0.0;
    charge_b = 0.0;
    timer = 0.0;
    {z, zc, zr, za, zp, s, si} = switches_of(2'b10);
    {z_was, zc_was, za_was, zp_was, si_was} = 5'b11100;
    forever begin
      advance();
      #(STEP_NS);
    end
  end

endmodule
