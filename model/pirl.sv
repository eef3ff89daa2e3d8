package pirl_blocks;

  localparam real NEVER = 1.0e9;

  // piecewise-linear curve, held at its end values outside its range
  class Curve;
    real x[$];
    real y[$];

    function void add(real at, real value);
      x.push_back(at);
      y.push_back(value);
    endfunction

    function real at(real v);
      int low, high, middle;
      if (v <= x[0]) return y[0];
      if (v >= x[x.size() - 1]) return y[y.size() - 1];
      low = 0;
      high = x.size() - 1;
      while (high - low > 1) begin
        middle = (low + high) / 2;
        if (x[middle] <= v) low = middle;
        else high = middle;
      end
      return y[low] + (y[high] - y[low]) * (v - x[low]) / (x[high] - x[low]);
    endfunction
  endclass

  // xorshift64* with box-muller, so a seed gives the same noise on any simulator
  class Noise;
    longint unsigned state;

    function new(longint unsigned seed);
      state = seed ^ 64'h9e37_79b9_7f4a_7c15;
      if (state == 0) state = 1;
    endfunction

    function real uniform();
      state ^= state >> 12;
      state ^= state << 25;
      state ^= state >> 27;
      return (real'((state * 64'h2545_f491_4f6c_dd1d) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function real normal();
      return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction
  endclass

  // tri-state detector: ref sets up, fb sets dn, both high clears both after the reset delay
  // skew is the up pulse's width less the dn pulse's at zero phase offset
  class PhaseDetector;
    real reset_delay;
    real skew;
    bit up, dn;
    real up_clear = NEVER;
    real dn_clear = NEVER;

    function void reference_edge(real t);
      if (up_clear < NEVER) return;
      up = 1;
      arm(t);
    endfunction

    function void feedback_edge(real t);
      if (dn_clear < NEVER) return;
      dn = 1;
      arm(t);
    endfunction

    function void arm(real t);
      if (!(up && dn)) return;
      up_clear = t + reset_delay + (skew > 0 ? skew : 0.0);
      dn_clear = t + reset_delay + (skew < 0 ? -skew : 0.0);
    endfunction

    function real next_event();
      return up_clear < dn_clear ? up_clear : dn_clear;
    endfunction

    function void advance(real t);
      if (t >= up_clear - 1e-18) begin
        up = 0;
        up_clear = NEVER;
      end
      if (t >= dn_clear - 1e-18) begin
        dn = 0;
        dn_clear = NEVER;
      end
    endfunction
  endclass

  // steered pump: the source and the sink each follow their measured curve against vctrl in the
  // setting bw, scaled by their share of the final current while the bias settles after power-up
  // the shares were measured in the wide setting and hold in both
  class ChargePump;
    Curve up_current[2];
    Curve down_current[2];
    Curve up_start = new;
    Curve down_start = new;

    function new();
      foreach (up_current[bw]) begin
        up_current[bw] = new;
        down_current[bw] = new;
      end
    endfunction

    function real current(bit bw, bit up, bit dn, real vctrl, real t);
      return (up ? up_start.at(t) * up_current[bw].at(vctrl) : 0.0)
           - (dn ? down_start.at(t) * down_current[bw].at(vctrl) : 0.0);
    endfunction
  endclass

  // r in series with c1, c2 across, driven by a current held over each step
  // total charge q = c1 v1 + c2 v2 grows as i t; the difference d = v2 - v1 decays with
  // tau = r c1 c2 / (c1 + c2) towards i r c1 / (c1 + c2)
  class LoopFilter;
    real r, c1, c2;
    real v1, v2;
    real r_of[2];

    function void step(real i, real dt);
      real q, d, tau, settled;
      q = c1 * v1 + c2 * v2 + i * dt;
      tau = r * c1 * c2 / (c1 + c2);
      settled = i * r * c1 / (c1 + c2);
      d = settled + (v2 - v1 - settled) * $exp(-dt / tau);
      v1 = (q - c2 * d) / (c1 + c2);
      v2 = v1 + d;
    endfunction

    // the filter's switch changes only the resistance in series with c1, so the charge on c1 and c2,
    // and with it vctrl, carries over
    function void select(bit bw);
      r = r_of[bw];
    endfunction
  endclass

  // ring from its measured f(vctrl), with a random walk of its phase
  // diffusion is the white-fm constant c of L(df) = f^2 c / df^2, in seconds
  class Oscillator;
    Curve frequency = new;
    real diffusion;
    real phase;
    real late;
    Noise noise;

    function real time_to_edge(real vctrl);
      real f;
      f = frequency.at(vctrl);
      if (f <= 0) return NEVER;
      return (1.0 - phase) / f;
    endfunction

    // phase advance over one step, vctrl moving from start to stop
    // on a rising edge it returns 1, with late the time since the edge
    function bit advance(real start, real stop, real dt);
      real f;
      f = 0.5 * (frequency.at(start) + frequency.at(stop));
      phase += f * dt + f * $sqrt(diffusion * dt) * noise.normal();
      if (phase < 1.0 - 1e-9) return 0;
      phase -= 1.0;
      if (phase < 0) phase = 0;
      late = phase / f;
      return 1;
    endfunction
  endclass

  // self-correcting johnson counter, as rtl/div8.sv
  class Divider;
    bit [3:0] stage;

    function bit clock();
      bit previous;
      previous = stage[3];
      stage = {stage[2:0], ~(stage[3] | (stage[2] & ~stage[1]))};
      return stage[3] && !previous;
    endfunction
  endclass

endpackage

module pirl_model;
  import pirl_blocks::*;

  real reference_period = 20e-9;
  real reference_start = 100.05e-9;
  real reset_release = 80e-9;
  real max_step = 50e-12;
  real sample_step = 1e-9;

  PhaseDetector pfd = new;
  ChargePump cp = new;
  LoopFilter lf = new;
  Oscillator vco = new;
  Divider div8 = new;
  bit bw;
  real switches[$];

  function automatic void read_parameters(string path);
    int fd, count, status;
    bit narrow;
    string key, comment;
    real value, vctrl, up, down, start;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    while ($fscanf(fd, "%s", key) == 1) begin
      if (key == "#") begin
        status = $fgets(comment, fd);
      end else if (key == "vco_curve") begin
        status = $fscanf(fd, "%d", count);
        for (int k = 0; k < count; k++) begin
          if ($fscanf(fd, "%f %f", vctrl, value) != 2) $fatal(1, "%s: short vco_curve", path);
          vco.frequency.add(vctrl, value);
        end
      end else if (key == "pump_curve" || key == "pump_curve_narrow") begin
        narrow = key == "pump_curve_narrow";
        status = $fscanf(fd, "%d", count);
        for (int k = 0; k < count; k++) begin
          if ($fscanf(fd, "%f %f %f", vctrl, up, down) != 3) $fatal(1, "%s: short %s", path, key);
          cp.up_current[narrow].add(vctrl, up);
          cp.down_current[narrow].add(vctrl, down);
        end
      end else if (key == "pump_start") begin
        status = $fscanf(fd, "%d", count);
        for (int k = 0; k < count; k++) begin
          if ($fscanf(fd, "%f %f %f", start, up, down) != 3) $fatal(1, "%s: short pump_start", path);
          cp.up_start.add(start, up);
          cp.down_start.add(start, down);
        end
      end else begin
        if ($fscanf(fd, "%f", value) != 1) $fatal(1, "%s: no value for %s", path, key);
        case (key)
          "r_ohm": lf.r_of[0] = value;
          "r_narrow_ohm": lf.r_of[1] = value;
          "c1_f": lf.c1 = value;
          "c2_f": lf.c2 = value;
          "reset_delay_s": pfd.reset_delay = value;
          "skew_s": pfd.skew = value;
          "diffusion_s": vco.diffusion = value;
          default: $fatal(1, "%s: unknown key %s", path, key);
        endcase
      end
    end
    $fclose(fd);
    if (vco.frequency.x.size() < 2 || cp.up_start.x.size() < 2) $fatal(1, "%s: curves missing", path);
    if (lf.c1 <= 0 || lf.c2 <= 0) $fatal(1, "%s: filter capacitances missing", path);
    foreach (lf.r_of[setting]) begin
      if (cp.up_current[setting].x.size() < 2) $fatal(1, "%s: pump curve of bw = %0d missing", path, setting);
      if (lf.r_of[setting] <= 0) $fatal(1, "%s: filter resistance of bw = %0d missing", path, setting);
    end
  endfunction

  // +bw=START[,TIME...] gives the setting at power-up (0 wide, 1 narrow) and the times in seconds,
  // rising, at which it changes to the other one
  function automatic void read_schedule(string text);
    string piece;
    real value;
    int first;
    first = 0;
    for (int k = 0; k <= text.len(); k++) begin
      if (k < text.len() && text.getc(k) != ",") continue;
      piece = text.substr(first, k - 1);
      if ($sscanf(piece, "%f", value) != 1) $fatal(1, "+bw=%s: '%s' is not a number", text, piece);
      if (first == 0) begin
        if (value != 0 && value != 1) $fatal(1, "+bw=%s: the setting at power-up is 0 or 1", text);
        bw = value != 0;
      end else begin
        if (value <= 0 || (switches.size() > 0 && value <= switches[$]))
          $fatal(1, "+bw=%s: switching times must be positive and rising", text);
        switches.push_back(value);
      end
      first = k + 1;
    end
  endfunction

  initial begin
    string parameters, edges_path, trace_path, schedule;
    int edges, trace, seed;
    real t, stop, trace_stop, dt, next_reference, next_sample, start, current;

    if (!$value$plusargs("params=%s", parameters)) $fatal(1, "no +params=");
    if (!$value$plusargs("edges=%s", edges_path)) $fatal(1, "no +edges=");
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "no +trace=");
    if (!$value$plusargs("stop=%f", stop)) $fatal(1, "no +stop=");
    if (!$value$plusargs("trace_stop=%f", trace_stop)) trace_stop = stop;
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed=");
    if (!$value$plusargs("bw=%s", schedule)) $fatal(1, "no +bw=");
    read_parameters(parameters);
    read_schedule(schedule);
    lf.select(bw);
    vco.noise = new(longint'(seed));

    edges = $fopen(edges_path, "w");
    trace = $fopen(trace_path, "w");
    if (edges == 0 || trace == 0) $fatal(1, "cannot write the output files");

    // power-up: every node at ground, divider held in reset
    t = 0;
    next_reference = reference_start;
    next_sample = 0;
    while (t < stop) begin
      dt = max_step;
      if (next_reference - t < dt) dt = next_reference - t;
      if (pfd.next_event() - t < dt) dt = pfd.next_event() - t;
      if (vco.time_to_edge(lf.v2) < dt) dt = vco.time_to_edge(lf.v2);
      if (t < reset_release && reset_release - t < dt) dt = reset_release - t;
      if (switches.size() > 0 && switches[0] - t < dt) dt = switches[0] - t;
      if (dt < 1e-16) dt = 1e-16;

      current = cp.current(bw, pfd.up, pfd.dn, lf.v2, t);
      start = lf.v2;
      lf.step(current, dt);
      t += dt;

      if (vco.advance(start, lf.v2, dt)) begin
        $fwrite(edges, "%.15e\n", t - vco.late);
        if (t > reset_release && div8.clock()) pfd.feedback_edge(t);
      end
      if (t >= next_reference - 1e-16) begin
        pfd.reference_edge(t);
        next_reference += reference_period;
      end
      pfd.advance(t);
      if (switches.size() > 0 && t >= switches[0] - 1e-16) begin
        bw = !bw;
        lf.select(bw);
        void'(switches.pop_front());
      end

      if (t >= next_sample && t <= trace_stop) begin
        $fwrite(trace, "%.9e %.9e %0d %0d\n", t, lf.v2, pfd.up, pfd.dn);
        next_sample += sample_step;
      end
    end

    $fclose(edges);
    $fclose(trace);
    $finish;
  end
endmodule
