// Real-number model of the Raivel macro: trimmed reference, binary sink array,
// H-bridge into an R_S + C_DL electrode, storage capacitor with its voltage
// coefficient, droop monitor with hold, and the strobed comparator. The state
// is advanced from one port event to the next with every current held
// constant in between, so each charge is integrated exactly. Its parameters
// come from the file named by +model_params.
`timescale 1ns / 1ps

module raivel_model (
    input  logic       CLK,
    input  logic [4:0] TRIM,
    input  logic       EN,
    input  logic [5:0] B,
    input  logic       CATH,
    input  logic       ANOD,
    input  logic       SHORT,
    input  logic       RST,
    input  logic       SAMPLE,
    input  logic       CMP_EN,
    input  logic       CHG_EN,
    output logic       CMP
);

  // C(V) = C0 (1 + k (V - V_CS_REFERENCE))
  localparam real V_CS_REFERENCE = 4.5;

  // sink current is fitted at this sink voltage
  localparam real V_SINK_FIT = 2.0;

  // parameters
  real vdd, vref, vcs;
  real c_s, c_s_coefficient, c_dl, r_s, r_charger, r_switch, r_short;
  real i_code0, trim_step, sink_conductance;
  real i_bit [0:5];
  real monitor_gain, monitor_offset, hold_pedestal, comparator_offset, comparator_delay;

  // observable state
  real v_dl;
  real v_cs;
  real i_sink;
  real v_out;
  real v_hold;
  real v_sink;
  real v_base;

  // charge through the electrode in each phase since the start
  real q_cathodic;
  real q_anodic;

  real t_last;
  logic rst_last, sample_last, clk_last;

  // parameter file

  function automatic string strip_comment(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") return line.substr(0, i - 1);
    return line;
  endfunction

  function automatic bit blank(input string text);
    for (int i = 0; i < text.len(); i++)
      if (!(text[i] == " " || text[i] == "\t" || text[i] == "\n" || text[i] == "\r"))
        return 1'b0;
    return 1'b1;
  endfunction

  string names[$];
  real values[$];

  function automatic real lookup(input string path, input string name);
    foreach (names[i])
      if (names[i] == name) return values[i];
    $fatal(1, "raivel_model: %s has no %s", path, name);
    return 0.0;
  endfunction

  task automatic read_parameters;
    string path, line, text, name, rest;
    real value;
    int file, count, number;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "raivel_model: no +model_params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "raivel_model: cannot open %s", path);

    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      text = strip_comment(line);
      if (blank(text)) continue;
      count = $sscanf(text, "%s %f %s", name, value, rest);
      if (count != 2)
        $fatal(1, "raivel_model: %s line %0d is not \"name value\": %s", path, number, line);
      foreach (names[i])
        if (names[i] == name)
          $fatal(1, "raivel_model: %s line %0d repeats %s", path, number, name);
      names.push_back(name);
      values.push_back(value);
    end
    $fclose(file);

    vdd               = lookup(path, "vdd");
    vref              = lookup(path, "vref");
    vcs               = lookup(path, "vcs");
    c_s               = lookup(path, "c_s");
    c_s_coefficient   = lookup(path, "c_s_coefficient");
    c_dl              = lookup(path, "c_dl");
    r_s               = lookup(path, "r_s");
    r_charger         = lookup(path, "r_charger");
    r_switch          = lookup(path, "r_switch");
    r_short           = lookup(path, "r_short");
    i_code0           = lookup(path, "i_code0");
    i_bit[0]          = lookup(path, "i_bit0");
    i_bit[1]          = lookup(path, "i_bit1");
    i_bit[2]          = lookup(path, "i_bit2");
    i_bit[3]          = lookup(path, "i_bit3");
    i_bit[4]          = lookup(path, "i_bit4");
    i_bit[5]          = lookup(path, "i_bit5");
    trim_step         = lookup(path, "trim_step");
    sink_conductance  = lookup(path, "sink_conductance");
    monitor_gain      = lookup(path, "monitor_gain");
    monitor_offset    = lookup(path, "monitor_offset");
    hold_pedestal     = lookup(path, "hold_pedestal");
    comparator_offset = lookup(path, "comparator_offset");
    comparator_delay  = lookup(path, "comparator_delay");

    // a name that nothing reads is a typo
    if (names.size() != 24)
      $fatal(1, "raivel_model: %s has %0d names, expected 24", path, names.size());

    if (!(c_s > 0) || !(c_dl > 0) || !(r_s > 0) || !(r_charger > 0) || !(r_short >= 0))
      $fatal(1, "raivel_model: %s has a capacitance or resistance out of range", path);

    // the decision must land well inside a strobe period of 100 ns or more
    if (!(comparator_delay > 0) || !(comparator_delay < 50e-9))
      $fatal(1, "raivel_model: %s has comparator_delay %g s, expected above 0 and under 50 ns", path,
             comparator_delay);
  endtask

  // storage capacitor: charge above V_CS_REFERENCE against voltage

  function real cs_charge(input real v);
    real x;
    x = v - V_CS_REFERENCE;
    return c_s * (x + 0.5 * c_s_coefficient * x * x);
  endfunction

  function real cs_voltage(input real q);
    real root;
    if (c_s_coefficient == 0.0) return V_CS_REFERENCE + q / c_s;
    root = 1.0 + 2.0 * c_s_coefficient * q / c_s;
    if (root < 0.0) $fatal(1, "raivel_model: C_S charge %g C outside its C(V) law", q);
    return V_CS_REFERENCE + ($sqrt(root) - 1.0) / c_s_coefficient;
  endfunction

  // interval state: what the last event set up, held until the next one
  typedef enum {OPEN, CATHODIC, ANODIC, SHORTED} phase_t;

  phase_t phase;
  logic   charging;
  real    i_source;

  // advance from t_last to now with the currents of the last interval
  task advance;
    real dt, q, tau, c_now, target;
    dt = ($realtime - t_last) * 1e-9;
    t_last = $realtime;
    if (dt <= 0.0) return;

    // storage capacitor: sink current, and the charger through its resistance
    if (charging) begin
      c_now = c_s * (1.0 + c_s_coefficient * (v_cs - V_CS_REFERENCE));
      tau = r_charger * c_now;
      target = vcs - i_sink * r_charger;
      v_cs = target + (v_cs - target) * $exp(-dt / tau);
    end else if (i_sink != 0.0) begin
      q = cs_charge(v_cs) - i_sink * dt;
      v_cs = cs_voltage(q);
    end

    // electrode
    case (phase)
      CATHODIC: begin
        v_dl += i_sink * dt / c_dl;
        q_cathodic += i_sink * dt;
      end
      ANODIC: begin
        v_dl -= i_sink * dt / c_dl;
        q_anodic += i_sink * dt;
      end
      SHORTED:  v_dl *= $exp(-dt / ((r_s + 2.0 * r_short) * c_dl));
      default: ;
    endcase
  endtask

  // Sink voltage and current. In the cathodic phase the loop runs VCS, PB, C_DL
  // from its EB side, R_S, NA; in the anodic phase VCS, PA, R_S, C_DL from its
  // R_S side, NB. I = I0 (1 + g (v_sink - 2 V)) and v_sink = A - I R are solved
  // together.
  task update_sink;
    real headroom, resistance;
    if (i_source == 0.0 || !(phase == CATHODIC || phase == ANODIC)) begin
      v_sink = 0.0;
      i_sink = 0.0;
    end else begin
      headroom = (phase == CATHODIC) ? v_cs - v_dl : v_cs + v_dl;
      resistance = 2.0 * r_switch + r_s;
      v_sink = (headroom - i_source * resistance * (1.0 - sink_conductance * V_SINK_FIT))
               / (1.0 + i_source * resistance * sink_conductance);
      i_sink = i_source * (1.0 + sink_conductance * (v_sink - V_SINK_FIT));
      if (i_sink < 0.0) i_sink = 0.0;
    end
  endtask

  initial begin
    read_parameters();
    v_dl = 0.0;
    q_cathodic = 0.0;
    q_anodic = 0.0;
    v_cs = vcs;
    v_base = vcs;
    v_out = vdd;
    v_hold = vref + monitor_offset;
    i_source = 0.0;
    i_sink = 0.0;
    v_sink = 0.0;
    phase = OPEN;
    charging = 1'b0;
    CMP = 1'b0;
    rst_last = 1'b1;
    sample_last = 1'b0;
    clk_last = 1'b0;
    t_last = $realtime;
  end

  // The decision reaches CMP comparator_delay after its strobe and is held
  // there until the next one.
  logic decided;
  event strobed;

  always @(strobed) begin
    #(comparator_delay * 1e9);
    if (CMP_EN) CMP = decided;
  end

  // events
  always @(CLK or TRIM or EN or B or CATH or ANOD or SHORT or RST or SAMPLE or CMP_EN or CHG_EN) begin
    advance();

    // monitor: follower with offset in reset, amplified droop from the moment
    // its reset opens, pulled to VDD while disabled
    if (RST || rst_last || !EN) v_base = v_cs;
    if (!EN)
      v_out = vdd;
    else if (RST)
      v_out = vref + monitor_offset;
    else
      v_out = vref + monitor_offset + monitor_gain * (v_base - v_cs);

    // hold follows VOUT while sampling and keeps the pedestal when it opens
    if (SAMPLE)
      v_hold = v_out;
    else if (sample_last)
      v_hold = v_out + hold_pedestal;

    // comparator: strobed on the rising clock, forced low while disabled
    if (!CMP_EN)
      CMP = 1'b0;
    else if (CLK && !clk_last) begin
      decided = (v_out - v_hold > comparator_offset);
      -> strobed;
    end

    rst_last = RST;
    sample_last = SAMPLE;
    clk_last = CLK;

    // next interval: bridge, short (held open while either diagonal is on), charger
    if (CATH && !ANOD)
      phase = CATHODIC;
    else if (ANOD && !CATH)
      phase = ANODIC;
    else if (SHORT && !CATH && !ANOD)
      phase = SHORTED;
    else
      phase = OPEN;
    charging = CHG_EN;

    // sink current at the fitting voltage: code 0 leakage plus the trimmed bit weights
    if (EN)
      i_source = i_code0 + (1.0 + trim_step * (real'(TRIM) - 16.0))
                 * ((B[0] ? i_bit[0] : 0.0) + (B[1] ? i_bit[1] : 0.0) + (B[2] ? i_bit[2] : 0.0)
                  + (B[3] ? i_bit[3] : 0.0) + (B[4] ? i_bit[4] : 0.0) + (B[5] ? i_bit[5] : 0.0));
    else
      i_source = 0.0;
    update_sink();
  end

endmodule
