#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "Vdll_ctrl.h"
#include "verilated.h"

namespace {

// PARAMETER FILE

struct Curve {
  std::vector<double> volts, delays;

  double at(double v) const {
    if (v <= volts.front()) return delays.front();
    if (v >= volts.back()) return delays.back();
    size_t i = 1;
    while (volts[i] < v) ++i;
    double share = (v - volts[i - 1]) / (volts[i] - volts[i - 1]);
    return delays[i - 1] + share * (delays[i] - delays[i - 1]);
  }

  // Slope magnitude over +-5 mV, so a kink gives the mean of its two sides.
  double gain(double v) const { return (at(v - 5e-3) - at(v + 5e-3)) / 10e-3; }

  // vctrl at which the falling curve gives this delay, or NaN outside it.
  double vctrl_for(double delay) const {
    for (size_t i = 1; i < volts.size(); ++i) {
      double high = delays[i - 1], low = delays[i];
      if (delay <= high && delay >= low && high > low)
        return volts[i - 1] + (high - delay) / (high - low) * (volts[i] - volts[i - 1]);
    }
    return NAN;
  }
};

struct Line {
  Curve tune;
  double lag = 0, lag_short = 0, loss45 = 0, loss55 = 0, vreg_gain = 0;
};

enum { SLOW = 0, FAST = 1 };
const char* const LINE_NAMES[2] = {"slow", "fast"};

// Charge of one PFD cycle against the error at its inputs, with the DC current of the side that is on
// beyond the measured errors.
struct ChargeLaw {
  std::vector<double> errors, charges;
  double up = 0, down = 0;

  double at(double error) const {
    if (error <= errors.front()) return charges.front() - (errors.front() - error) * down;
    if (error >= errors.back()) return charges.back() + (error - errors.back()) * up;
    size_t i = 1;
    while (errors[i] < error) ++i;
    double share = (error - errors[i - 1]) / (errors[i] - errors[i - 1]);
    return charges[i - 1] + share * (charges[i] - charges[i - 1]);
  }
};

struct Params {
  Line line[2];
  std::array<double, 8> up{}, dn{}, pfd_current{}, kick_loss{};
  std::array<ChargeLaw, 8> law;
  double pump_top = 0, pump_bottom = 0, c_loop = 0, phase_offset = 0, observer_skew = 0, kick_short = 0;
  double v_lo = 0, v_hi = 0, v_hyst = 0, vmid = 0, reset_tau = 0, window = 0;
  double late7_ratio = 0, late3_ratio = 0, kick_watchdog = 0;
  double reg_switch_dip = 0, reg_resume_dip = 0, reg_tau = 0;
  double law_shift = 0;  // moves the PFD's zero charge by this much of CLK8 - CLK0 - T
};

double parse_number(const std::string& text) {
  static const std::regex number(R"(^([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)(meg|[fpnumkgt])?$)", std::regex::icase);
  std::smatch match;
  if (!std::regex_match(text, match, number)) throw std::runtime_error("not a number: " + text);
  double value = std::stod(match[1].str());
  std::string suffix = match[4].str();
  std::transform(suffix.begin(), suffix.end(), suffix.begin(), ::tolower);
  static const std::map<std::string, double> scale = {{"", 1},     {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9},
                                                      {"u", 1e-6}, {"m", 1e-3},  {"k", 1e3},   {"meg", 1e6},
                                                      {"g", 1e9},  {"t", 1e12}};
  return value * scale.at(suffix);
}

Params read_params(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error(path + ": cannot be read");
  static const std::regex param(R"(^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$)", std::regex::icase);
  std::map<std::string, double> values;
  std::string text;
  int number = 0;
  while (std::getline(file, text)) {
    ++number;
    if (!text.empty() && text.back() == '\r') text.pop_back();
    if (text.find_first_not_of(" \t") == std::string::npos || text[0] == '*') continue;
    std::smatch match;
    std::string where = path + ":" + std::to_string(number) + ": ";
    if (!std::regex_match(text, match, param)) throw std::runtime_error(where + "not a .param line: " + text);
    std::string name = match[1].str();
    if (values.count(name)) throw std::runtime_error(where + "repeated name " + name);
    try {
      values[name] = parse_number(match[2].str());
    } catch (const std::exception& error) {
      throw std::runtime_error(where + error.what());
    }
  }

  auto get = [&](const std::string& name) {
    auto found = values.find(name);
    if (found == values.end()) throw std::runtime_error(path + ": missing " + name);
    return found->second;
  };

  Params p;
  for (int l = 0; l < 2; ++l) {
    std::string prefix = LINE_NAMES[l];
    Line& line = p.line[l];
    double count = get("tune_" + prefix + "_n");
    if (count < 2 || count != std::floor(count)) throw std::runtime_error(path + ": bad tune_" + prefix + "_n");
    for (int i = 0; i < static_cast<int>(count); ++i) {
      line.tune.volts.push_back(get("tune_" + prefix + "_v" + std::to_string(i)));
      line.tune.delays.push_back(get("tune_" + prefix + "_d" + std::to_string(i)));
      if (i > 0 && line.tune.volts[i] <= line.tune.volts[i - 1])
        throw std::runtime_error(path + ": tune_" + prefix + " vctrl not increasing");
    }
    line.lag = get("lag_" + prefix);
    line.lag_short = get("lag_" + prefix + "_short");
    line.loss45 = get("edge_loss_" + prefix + "_45");
    line.loss55 = get("edge_loss_" + prefix + "_55");
    line.vreg_gain = get("vreg_gain_" + prefix);
  }
  double law_count = get("pfd_n");
  if (law_count < 2 || law_count != std::floor(law_count)) throw std::runtime_error(path + ": bad pfd_n");
  std::vector<double> errors;
  for (int i = 0; i < static_cast<int>(law_count); ++i) {
    errors.push_back(get("pfd_e" + std::to_string(i)));
    if (i > 0 && errors[i] <= errors[i - 1]) throw std::runtime_error(path + ": pfd_e not increasing");
  }
  for (int c = 0; c < 8; ++c) {
    std::string level = std::to_string(c);
    p.up[c] = get("pump_up_" + level);
    p.dn[c] = get("pump_dn_" + level);
    p.pfd_current[c] = get("pfd_current_" + level);
    p.kick_loss[c] = get("kick_loss_" + level);
    ChargeLaw& law = p.law[c];
    law.errors = errors;
    for (int i = 0; i < static_cast<int>(law_count); ++i)
      law.charges.push_back(get("pfd_q_" + level + "_" + std::to_string(i)));
    law.up = p.up[c];
    law.down = p.dn[c];
  }
  p.observer_skew = get("observer_skew");
  p.kick_short = get("kick_short");
  p.pump_top = get("pump_top");
  p.pump_bottom = get("pump_bottom");
  p.c_loop = get("c_loop");
  p.phase_offset = get("phase_offset");
  p.v_lo = get("v_lo");
  p.v_hi = get("v_hi");
  p.v_hyst = get("v_hyst");
  p.vmid = get("vmid");
  p.reset_tau = get("reset_tau");
  p.window = get("window");
  p.late7_ratio = get("late7_ratio");
  p.late3_ratio = get("late3_ratio");
  p.kick_watchdog = get("kick_watchdog");
  p.reg_switch_dip = get("reg_switch_dip");
  p.reg_resume_dip = get("reg_resume_dip");
  p.reg_tau = get("reg_tau");
  if (p.c_loop <= 0 || p.window <= 0 || p.reg_tau <= 0 || p.reset_tau <= 0)
    throw std::runtime_error(path + ": a time constant, c_loop or window is not positive");
  for (const Line& line : p.line)
    if (line.lag_short <= 0 || line.lag <= line.lag_short)
      throw std::runtime_error(path + ": the line lags are not two positive time constants");
  return p;
}

// CASE SETUP

enum class Edges { ALL, NONE, HALF };
enum class Held { UPPER, WINDOW, UNDER };

const double POLE_LOW = 0.118, POLE_HIGH = 0.407;

struct Setup {
  std::string name;
  const Params* base = nullptr;
  double freq = 800e6, duty = 0.5;
  int start_line = -1;  // forced start line, -1 for the normal start
  bool warm = false;
  double v_start = NAN;
  bool calibrate = true;
  int gain_line = FAST;  // the gains below are taken at this line's lock point
  double a0 = NAN;       // a(0), NaN keeps the file's pump
  std::vector<double> a_codes;
  double cmp_offset = 0;
  double phase_offset = NAN;
  Edges edges[2] = {Edges::ALL, Edges::ALL};
  double curve_scale[2] = {1, 1};
  double edge_loss[2] = {NAN, NAN};
  bool hyperbolic_fast = false;
  Held held = Held::UPPER;
  int code_register = -1;  // written to the fast line's code register before the start
  int step_tick = -1;      // the reference steps to step_freq at this tick
  double step_freq = 0;
  int ticks = 1600;
};

struct Result {
  bool locked = false;  // locked at the end
  bool held = false;    // and without a break over the last 200 ticks
  int line = FAST, switches = 0, code = 0, edge_events = 0, lock_ticks = -1, floor_breaks = 0;
  bool range_fail = false, cal_fail = false, lock_lost = false;
  double a_final = NAN, vmin = 1e9, d_error = NAN;
  bool good_loop = false;  // some code gives a within the pole window on the final line
  std::string failure;
};

// Hyperbolic fast line through its first-cut V_lo and V_hi points, unstarved floor 0.7 of D at V_hi.
Curve hyperbolic_curve() {
  const double v1 = 0.78, d1 = 1477e-12, v2 = 1.26, d2 = 992e-12, floor = 0.7 * d2;
  double x1 = d1 - floor, x2 = d2 - floor;
  double v0 = (x1 * v1 - x2 * v2) / (x1 - x2);
  double c = x1 * (v1 - v0);
  Curve curve;
  curve.volts.push_back(0.0);
  curve.delays.push_back(floor + c / 0.05);
  for (double v = v0 + 0.05; v < 1.8; v += 0.01) {
    curve.volts.push_back(v);
    curve.delays.push_back(floor + c / (v - v0));
  }
  return curve;
}

double lock_vctrl(const Params& p, int line, double period, double offset) {
  return p.line[line].tune.vctrl_for(period + offset);
}

double loop_gain(const Params& p, int line, double period, double offset, int level) {
  double v = lock_vctrl(p, line, period, offset);
  return p.line[line].tune.gain(v) * p.pfd_current[level] / p.c_loop;
}

Params prepare(const Setup& s) {
  Params p = *s.base;
  double period = 1.0 / s.freq;
  if (!std::isnan(s.phase_offset)) {
    p.law_shift = s.phase_offset - p.phase_offset;
    p.phase_offset = s.phase_offset;
  }
  if (s.hyperbolic_fast) p.line[FAST].tune = hyperbolic_curve();
  for (int l = 0; l < 2; ++l) {
    for (double& delay : p.line[l].tune.delays) delay *= s.curve_scale[l];
    if (!std::isnan(s.edge_loss[l])) p.line[l].loss45 = p.line[l].loss55 = s.edge_loss[l];
  }
  if (!std::isnan(s.a0) || !s.a_codes.empty()) {
    double v = lock_vctrl(p, s.gain_line, period, p.phase_offset);
    if (std::isnan(v)) throw std::runtime_error(s.name + ": the gain line has no lock point");
    double per_amp = p.line[s.gain_line].tune.gain(v) / p.c_loop;
    for (int c = 0; c < 8; ++c) {
      double wanted = s.a_codes.empty() ? s.a0 * (c + 1) : s.a_codes[c];
      double ratio = wanted / (per_amp * p.pfd_current[c]);
      p.up[c] *= ratio;
      p.dn[c] *= ratio;
      p.pfd_current[c] *= ratio;
      for (double& charge : p.law[c].charges) charge *= ratio;
      p.law[c].up *= ratio;
      p.law[c].down *= ratio;
    }
  }
  return p;
}

// LOOP MODEL AROUND THE RTL

struct Outputs {
  bool bias_en, ldo_en, aflc_en, sel_fast, vctrl_rst, kick, flag_clr, locked;
  int code;
};

Outputs read_outputs(const Vdll_ctrl& dut) {
  return {static_cast<bool>(dut.bias_en), static_cast<bool>(dut.ldo_en), static_cast<bool>(dut.aflc_en),
          static_cast<bool>(dut.sel_fast), static_cast<bool>(dut.vctrl_rst), static_cast<bool>(dut.kick),
          static_cast<bool>(dut.flag_clr), static_cast<bool>(dut.locked), static_cast<int>(dut.code)};
}

int read_register(Vdll_ctrl& dut, int address) {
  dut.reg_addr = address;
  dut.eval();
  return dut.reg_rdata;
}

Result run(const Setup& s, VerilatedContext& context, bool trace) {
  Params p = prepare(s);
  Result r;
  if (s.warm && std::isnan(s.v_start)) {
    r.failure = "no start: the tuning curve never reaches the start delay";
    return r;
  }
  auto dut = std::make_unique<Vdll_ctrl>(&context);
  double period = 1.0 / s.freq;
  const double duty = s.duty;
  auto loss_ratio = [&](int l) {
    const Line& line = p.line[l];
    double share = std::clamp((duty - 0.45) / 0.10, 0.0, 1.0);
    return line.loss45 + share * (line.loss55 - line.loss45);
  };

  // MODEL STATE
  double vctrl = p.vmid;
  int line = FAST;
  double delay = p.line[line].tune.at(vctrl), delay_first = delay;
  bool q2 = false, q3 = false, q4 = false, q6 = false;
  if (s.held == Held::WINDOW) q2 = q3 = true;
  if (s.held == Held::UNDER) q2 = q3 = q4 = q6 = true;
  bool in_win = false, late7 = false, late3 = false, cmp_hi = false, cmp_lo = false, edge_clk = false;
  int carried = 0, last_unlocked = 0, state = 0, start_tick = 0;
  double dip = 0, dip_start = 0, time = 0;
  bool was_live = false, kick_armed = false, kick_before = false, started = false;

  // D follows D_ss through two lags in series, the short one first; D_ss is held over a cycle.
  auto follow = [&](double target, const Line& now) {
    double first = now.lag_short, second = now.lag - now.lag_short;
    if (std::fabs(first - second) < 1e-3 * second) first *= 1.002;
    double fade_first = std::exp(-period / first), fade_second = std::exp(-period / second);
    double start = delay_first - target;
    delay_first = target + start * fade_first;
    delay = target + (delay - target) * fade_second + start * first / (first - second) * (fade_first - fade_second);
  };
  long cycle = 0;

  // RESET
  dut->rst_n = 0;
  dut->clk_div = 0;
  dut->reg_we = 0;
  dut->reg_addr = 7;
  dut->reg_wdata = 0;
  dut->eval();
  for (int i = 0; i < 2; ++i) {
    dut->clk_div = 1;
    dut->eval();
    dut->clk_div = 0;
    dut->eval();
  }
  dut->rst_n = 1;
  bool setup_writes = s.start_line >= 0 || s.warm || !s.calibrate;
  int control = 1 | (s.calibrate ? 2 : 0) | (s.start_line >= 0 ? 4 : 0) | (s.start_line == FAST ? 8 : 0) |
                (s.warm ? 16 : 0);
  Outputs out = read_outputs(*dut);

  for (int tick = 0; tick < s.ticks; ++tick) {
    // TICK OF CLK_DIV
    dut->cmp_hi = cmp_hi;
    dut->cmp_lo = cmp_lo;
    dut->in_win = in_win;
    dut->late7 = late7;
    dut->late3 = late3;
    bool upper = !q2 || (!q4 && q6) || (q4 && !q3);
    bool under = q2 && q3 && q4 && q6;
    dut->upper = upper;
    dut->under = under;
    dut->edge_clk = edge_clk;
    dut->reg_we = 0;
    if (tick == s.step_tick) period = 1.0 / s.step_freq;
    if (s.code_register >= 0 && tick == 2) {
      dut->reg_we = 1;
      dut->reg_addr = 1;
      dut->reg_wdata = s.code_register;
    }
    if (setup_writes && (tick == 3 || tick == 4)) {
      dut->reg_we = 1;
      dut->reg_addr = 0;
      dut->reg_wdata = tick == 3 ? 0 : control;
      if (tick == 4 && s.warm) {
        vctrl = s.v_start;
        delay = delay_first = p.line[line].tune.at(vctrl);
      }
    }
    dut->clk_div = 1;
    dut->eval();
    dut->clk_div = 0;
    dut->reg_we = 0;
    dut->eval();
    out = read_outputs(*dut);
    state = read_register(*dut, 7) & 15;
    if (!started && state > 2 && tick > 4) {
      started = true;
      start_tick = tick;
    }
    if (out.locked && r.lock_ticks < 0 && started) r.lock_ticks = tick - start_tick;
    if (!out.locked) last_unlocked = tick;
    kick_armed = out.kick && !kick_before;
    kick_before = out.kick;

    // REFERENCE CYCLES
    for (int k = 0; k < 8; ++k, ++cycle, time += period) {
      bool powered = out.bias_en && out.ldo_en;
      int wanted = out.sel_fast ? FAST : SLOW;
      if (wanted != line) {
        if (started) ++r.switches;
        line = wanted;
        if (powered) {
          dip = -p.reg_switch_dip;
          dip_start = time;
        }
      }
      const Line& now = p.line[line];
      double vreg_step = dip * std::exp(-(time - dip_start) / p.reg_tau);
      follow(now.tune.at(vctrl) + now.vreg_gain * vreg_step, now);

      bool live = powered && delay <= loss_ratio(line) * period;
      if (s.edges[line] == Edges::NONE) live = false;
      if (s.edges[line] == Edges::HALF && (cycle & 1)) live = false;
      if (live && !was_live && s.edges[line] != Edges::HALF) {
        dip = -p.reg_resume_dip;
        dip_start = time;
      }
      was_live = live;

      // SAMPLERS
      if (live) {
        auto sample = [&](int n) {
          double phase = n * delay / (8.0 * period);
          return phase - std::floor(phase) < duty;
        };
        q2 = sample(2);
        q3 = sample(3);
        q4 = sample(4);
        q6 = sample(6);
        in_win = std::fabs(delay - period) < p.window;
        if (delay > p.late7_ratio * period) late7 = true;
        if (delay > p.late3_ratio * period) late3 = true;
        if (++carried == 16) {
          carried = 0;
          edge_clk = !edge_clk;
        }
      }
      if (out.flag_clr) late7 = late3 = false;

      // PUMP
      // The kick request starts its DN pulse in the second cycle of its tick, closed by the watchdog on a dead
      // line, and the PFD stays off for the whole tick.
      if (out.vctrl_rst && out.bias_en) {
        vctrl = p.vmid + (vctrl - p.vmid) * std::exp(-period / p.reset_tau);
      } else if (out.aflc_en) {
        double rise = 0, fall = 0;
        if (kick_armed && k == 1) {
          double longest = p.kick_watchdog * period;
          double width = live ? std::min(period - delay / 8.0 - p.kick_short, longest) : longest;
          fall += p.dn[out.code] * std::max(0.0, width - p.kick_loss[out.code]);
        }
        if (live) {
          bool up_region = !q2 || (!q4 && q6) || (q4 && !q3);
          bool down_region = q2 && q3 && q4 && q6;
          if (up_region) {
            rise += p.up[out.code] * duty * period;
          } else if (down_region) {
            fall += p.dn[out.code] * duty * period;
          } else if (!out.kick) {
            double charge = p.law[out.code].at(delay - period + p.observer_skew - p.law_shift);
            if (charge > 0) rise += charge;
            else fall -= charge;
          }
        }
        if (rise > 0 && vctrl < p.pump_top) vctrl = std::min(vctrl + rise / p.c_loop, p.pump_top);
        if (fall > 0 && vctrl > p.pump_bottom) vctrl = std::max(vctrl - fall / p.c_loop, p.pump_bottom);
      }

      // COMPARATORS
      double high = p.v_hi + s.cmp_offset, low = p.v_lo + s.cmp_offset;
      if (!out.bias_en) {
        cmp_hi = cmp_lo = false;
      } else {
        if (vctrl > high) cmp_hi = true;
        else if (vctrl < high - p.v_hyst) cmp_hi = false;
        if (vctrl < low) cmp_lo = true;
        else if (vctrl > low + p.v_hyst) cmp_lo = false;
      }

      // RECORD
      if (trace)
        std::fprintf(stderr, "%5d %d %2d %s code %d rst %d en %d kick %d | vctrl %.4f D/T %.4f live %d up %d dn %d win %d "
                     "l7 %d l3 %d hi %d lo %d edge %d dip %.4f\n", tick, k, state, LINE_NAMES[line], out.code,
                     out.vctrl_rst, out.aflc_en, out.kick, vctrl, delay / period, live, !q2 || (!q4 && q6) || (q4 && !q3),
                     q2 && q3 && q4 && q6, in_win, late7, late3, cmp_hi, cmp_lo, edge_clk, vreg_step);
      if (started) {
        r.vmin = std::min(r.vmin, vctrl);
        double v_edge = now.tune.vctrl_for(loss_ratio(line) * period);
        double floor = std::max(p.pump_bottom, std::isnan(v_edge) ? 0.0 : v_edge);
        double start = s.warm ? s.v_start : p.vmid;
        if (vctrl < floor - 1e-3 && vctrl < start - 1e-3) ++r.floor_breaks;
      }
    }
  }

  // FINAL READINGS
  int status = read_register(*dut, 6);
  r.locked = status & 1;
  r.held = r.locked && s.ticks - 1 - last_unlocked >= 200;
  r.line = (status >> 2) & 1 ? FAST : SLOW;
  r.cal_fail = (status >> 3) & 1;
  r.range_fail = (status >> 4) & 1;
  r.lock_lost = (status >> 1) & 1;
  r.edge_events = (read_register(*dut, 7) >> 4) & 15;
  r.code = read_register(*dut, r.line == FAST ? 1 : 2) & 7;
  r.d_error = delay - period - p.phase_offset;
  if (!std::isnan(lock_vctrl(p, r.line, period, p.phase_offset))) {
    r.a_final = loop_gain(p, r.line, period, p.phase_offset, r.code);
    for (int c = 0; c < 8; ++c) {
      double a = loop_gain(p, r.line, period, p.phase_offset, c);
      if (a >= POLE_LOW && a <= POLE_HIGH) r.good_loop = true;
    }
  }
  dut->final();
  return r;
}

// CASES

struct Case {
  Setup setup;
  std::function<std::string(const Result&, const Setup&)> check;  // empty string when met
};

std::string expect_lock(const Result& r, const Setup& s, int line) {
  if (r.range_fail) return "range_fail set";
  if (!r.held) return "no held lock";
  if (r.line != line) return std::string("locked on the ") + LINE_NAMES[r.line] + " line";
  const Params& p = *s.base;
  double window = p.window;
  if (std::fabs(r.d_error) >= window) return "false lock, D off by " + std::to_string(r.d_error * 1e12) + " ps";
  return "";
}

std::string describe(const Result& r) {
  char text[256];
  std::snprintf(text, sizeof text,
                "%s line, %d switches, code %d (a %.3f), cal_fail %d, range_fail %d, locked %d, lock_lost %d, lock after %d ticks, "
                "%d missing-edge events, lowest vctrl %.3f V",
                LINE_NAMES[r.line], r.switches, r.code, r.a_final, r.cal_fail, r.range_fail, r.held, r.lock_lost, r.lock_ticks,
                r.edge_events, r.vmin);
  return text;
}

std::string fmt(const char* pattern, double value) {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

std::vector<Case> build_cases(const Params& tt, const Params& ss, const Params& ff) {
  std::vector<Case> cases;
  auto add = [&](Setup setup, std::function<std::string(const Result&, const Setup&)> check) {
    cases.push_back({std::move(setup), std::move(check)});
  };

  // L1: forcing and lock at strong and weak gains, both lines, both duty limits
  for (double a0 : {0.25, 1.0 / 56}) {
    for (int line : {FAST, SLOW}) {
      for (double duty : {0.45, 0.55}) {
        for (double start : {double(NAN), 0.0, 0.6, 1.4}) {
          Setup s;
          s.base = &tt;
          s.freq = line == FAST ? 800e6 : 600e6;
          s.duty = duty;
          s.gain_line = line;
          s.a0 = a0;
          if (line == SLOW) s.start_line = SLOW;
          if (!std::isnan(start)) {
            s.warm = true;
            s.v_start = start;
          }
          s.name = "L1 " + std::string(LINE_NAMES[line]) + fmt(" a0=%.3f", a0) + fmt(" duty=%.0f%%", duty * 100) +
                   (std::isnan(start) ? " start=vmid" : fmt(" start=%.1fV", start));
          add(s, [line](const Result& r, const Setup& s) { return expect_lock(r, s, line); });
        }
      }
    }
  }

  // L2: kick calibration ends at code 0 for strong loops and fails for weak ones
  for (double duty : {0.45, 0.50, 0.55}) {
    for (double a0 : {0.20, 0.25, 0.30, 0.01}) {
      Setup s;
      s.base = &tt;
      s.duty = duty;
      s.a0 = a0;
      s.name = "L2" + fmt(" a0=%.2f", a0) + fmt(" duty=%.0f%%", duty * 100);
      if (a0 > 0.1) {
        add(s, [](const Result& r, const Setup& s) {
          if (r.code != 0) return std::string("code ") + std::to_string(r.code);
          if (r.cal_fail) return std::string("cal_fail set");
          return expect_lock(r, s, FAST);
        });
      } else {
        add(s, [](const Result& r, const Setup&) { return r.cal_fail ? "" : "no cal_fail"; });
      }
    }
  }
  {
    Setup s;
    s.base = &tt;
    s.a0 = 0.1 / 8;
    s.name = "L2 a7=0.10";
    add(s, [](const Result& r, const Setup&) { return r.cal_fail ? "" : "no cal_fail"; });
    s.a0 = NAN;
    for (int c = 0; c < 7; ++c) s.a_codes.push_back(0.13 * (c + 1) / 7);
    s.a_codes.push_back(0.15);
    s.name = "L2 a6=0.13 a7=0.15";
    add(s, [](const Result& r, const Setup&) { return r.code == 7 ? "" : "code " + std::to_string(r.code); });
  }

  // L5: comparator offset at the range ends, one switch each
  for (double offset : {-0.010, 0.010}) {
    Setup s;
    s.base = &ss;
    s.freq = 800e6;
    s.start_line = SLOW;
    s.cmp_offset = offset;
    s.name = "L5 ss 800MHz from slow" + fmt(" offset=%+.0fmV", offset * 1e3);
    auto check = [](int line) {
      return [line](const Result& r, const Setup& s) {
        if (r.switches != 1) return std::to_string(r.switches) + " switches";
        return expect_lock(r, s, line);
      };
    };
    add(s, check(FAST));
    s.base = &ff;
    s.freq = 600e6;
    s.start_line = -1;
    s.name = "L5 ff 600MHz from fast" + fmt(" offset=%+.0fmV", offset * 1e3);
    add(s, check(SLOW));
  }

  // B3: forcing from far starts keeps vctrl where the line and pump work
  for (double a0 : {0.30, 1.0 / 56}) {
    for (double ratio : {0.6, 1.9}) {
      Setup s;
      s.base = &tt;
      s.freq = ratio < 1 ? 600e6 : 800e6;
      s.gain_line = ratio < 1 ? SLOW : FAST;
      s.a0 = a0;
      s.warm = true;
      s.v_start = tt.line[FAST].tune.vctrl_for(ratio / s.freq);
      s.name = "B3" + fmt(" a0=%.3f", a0) + fmt(" from %.1fT", ratio) + fmt(" (%.0fMHz)", s.freq / 1e6);
      int line = ratio < 1 ? SLOW : FAST;
      add(s, [line](const Result& r, const Setup& s) {
        if (r.floor_breaks) return "vctrl below the working floor for " + std::to_string(r.floor_breaks) + " cycles";
        return expect_lock(r, s, line);
      });
    }
  }

  // O1: hyperbolic tuning law at a good gain
  {
    Setup s;
    s.base = &tt;
    s.hyperbolic_fast = true;
    s.a0 = 0.2;
    s.name = "O1 hyperbolic a0=0.20";
    add(s, [](const Result& r, const Setup& s) {
      if (r.code != 0 || r.cal_fail) return "code " + std::to_string(r.code) + ", cal_fail " + std::to_string(r.cal_fail);
      return expect_lock(r, s, FAST);
    });
  }

  // O2: measured curves, static phase error either way, a(0) swept
  for (int line : {FAST, SLOW}) {
    for (double offset : {-20e-12, 20e-12}) {
      for (int step = 0; step <= 19; ++step) {
        Setup s;
        s.base = &tt;
        s.freq = line == FAST ? 800e6 : 600e6;
        if (line == SLOW) s.start_line = SLOW;
        s.gain_line = line;
        s.phase_offset = offset;
        s.a0 = 0.09 + 0.01 * step;
        s.name = "O2 " + std::string(LINE_NAMES[line]) + fmt(" offset=%+.0fps", offset * 1e12) + fmt(" a0=%.2f", s.a0);
        add(s, [line](const Result& r, const Setup& s) {
          if (r.good_loop && r.cal_fail) return std::string("cal_fail on a good loop");
          if (!(r.a_final >= POLE_LOW && r.a_final <= POLE_HIGH)) return "ends at a = " + fmt("%.3f", r.a_final);
          return expect_lock(r, s, line);
        });
      }
    }
  }

  // R2: lines that lose edges
  {
    Setup s;
    s.base = &tt;
    s.start_line = SLOW;
    s.edges[SLOW] = Edges::NONE;
    s.name = "R2 dead slow line at 800MHz";
    add(s, [](const Result& r, const Setup& s) {
      if (r.switches != 1) return std::to_string(r.switches) + " switches";
      return expect_lock(r, s, FAST);
    });
    s.edges[SLOW] = Edges::HALF;
    s.name = "R2 slow line passing every other edge at 800MHz";
    add(s, [](const Result& r, const Setup& s) {
      if (r.switches != 1) return std::to_string(r.switches) + " switches";
      return expect_lock(r, s, FAST);
    });
    Setup dead;
    dead.base = &tt;
    dead.edges[FAST] = Edges::NONE;
    dead.name = "R2 dead fast line at 800MHz";
    add(dead, [](const Result& r, const Setup&) {
      if (!r.range_fail) return std::string("no range_fail");
      return std::string(r.locked ? "locked" : "");
    });
    Setup low;
    low.base = &tt;
    low.start_line = SLOW;
    low.warm = true;
    low.v_start = 0.0;
    low.name = "R2 slow line at 800MHz from 0V";
    add(low, [](const Result& r, const Setup& s) {
      if (r.edge_events < 1) return std::string("no missing-edge event");
      if (r.switches != 0) return std::to_string(r.switches) + " switches";
      return expect_lock(r, s, SLOW);
    });
  }

  // R4: a slow line that never reaches the AFLC window
  {
    Setup s;
    s.base = &tt;
    s.start_line = SLOW;
    s.curve_scale[SLOW] = 1.5;
    s.edge_loss[SLOW] = 2.5;
    s.name = "R4 slow line too slow at 800MHz";
    add(s, [](const Result& r, const Setup& s) {
      if (r.switches != 1) return std::to_string(r.switches) + " switches";
      return expect_lock(r, s, FAST);
    });
  }

  // WS: warm starts beyond a threshold, on a good line and on a line too slow for the reference
  {
    Setup s;
    s.base = &ss;
    s.a0 = 1.0 / 56;
    s.warm = true;
    s.v_start = ss.pump_top;
    s.name = "WS ss 800MHz a0=0.018 from the top of the pump";
    add(s, [](const Result& r, const Setup& s) {
      if (r.switches != 0) return std::to_string(r.switches) + " switches";
      return expect_lock(r, s, FAST);
    });
    Setup slow;
    slow.base = &tt;
    slow.start_line = SLOW;
    slow.curve_scale[SLOW] = 1.5;
    slow.edge_loss[SLOW] = 2.5;
    slow.warm = true;
    slow.v_start = 1.4;
    slow.name = "WS slow line too slow at 800MHz from 1.4V";
    add(slow, [](const Result& r, const Setup& s) {
      if (r.switches != 1) return std::to_string(r.switches) + " switches";
      return expect_lock(r, s, FAST);
    });
  }

  // N1: fast line at 800 MHz at ss from low starts, no switch
  for (double a0 : {double(NAN), 0.024}) {
    for (int variant = 0; variant < 4; ++variant) {
      Setup s;
      s.base = &ss;
      s.a0 = a0;
      s.warm = true;
      s.v_start = variant == 0 ? 0.6 : 0.0;
      const char* held = "upper";
      if (variant == 2) {
        s.held = Held::WINDOW;
        held = "window";
      }
      if (variant == 3) {
        s.held = Held::UNDER;
        held = "under";
      }
      s.name = "N1 ss 800MHz" + (std::isnan(a0) ? std::string(" file pump") : fmt(" a0=%.3f", a0)) +
               fmt(" from %.1fV", s.v_start) + " held " + held;
      add(s, [](const Result& r, const Setup& s) {
        if (r.switches != 0) return std::to_string(r.switches) + " switches";
        return expect_lock(r, s, FAST);
      });
    }
  }

  // N2: weak loop with a late static phase error
  for (int line : {FAST, SLOW}) {
    Setup s;
    s.base = &tt;
    s.freq = line == FAST ? 800e6 : 600e6;
    if (line == SLOW) s.start_line = SLOW;
    s.gain_line = line;
    s.a0 = 0.024;
    s.phase_offset = 20e-12;
    s.name = "N2 " + std::string(LINE_NAMES[line]) + " a0=0.024 offset=+20ps";
    add(s, [](const Result& r, const Setup&) {
      return r.a_final >= POLE_LOW ? std::string("") : "ends at a = " + fmt("%.3f", r.a_final);
    });
  }

  // CF: a loop too strong for any code
  {
    Setup s;
    s.base = &tt;
    s.a0 = 0.42;
    s.name = "CF a0=0.42 passes 4T/3 at code 0";
    add(s, [](const Result& r, const Setup&) { return r.cal_fail ? "" : "no cal_fail"; });
  }

  // LL: loss of lock after a reference step, and relock
  {
    Setup s;
    s.base = &tt;
    s.calibrate = false;
    s.code_register = 0;
    s.a0 = 0.01;
    s.step_tick = 1000;
    s.step_freq = 740e6;
    s.ticks = 2400;
    s.name = "LL a0=0.01 uncalibrated, step 800 to 740MHz in lock";
    add(s, [](const Result& r, const Setup& s) {
      if (!r.lock_lost) return std::string("no loss of lock");
      return expect_lock(r, s, FAST);
    });
    Setup range;
    range.base = &tt;
    range.step_tick = 700;
    range.step_freq = 620e6;
    range.name = "LL step 800 to 620MHz in lock";
    add(range, [](const Result& r, const Setup& s) {
      if (!r.lock_lost) return std::string("no loss of lock");
      if (r.switches != 1) return std::to_string(r.switches) + " switches";
      return expect_lock(r, s, SLOW);
    });
  }

  // RG: calibration disabled, the code comes from its register
  {
    Setup s;
    s.base = &tt;
    s.calibrate = false;
    s.code_register = 2;
    s.name = "RG calibration off, code register 2";
    add(s, [](const Result& r, const Setup& s) {
      if (r.code != 2) return "code " + std::to_string(r.code);
      return expect_lock(r, s, FAST);
    });
  }

  // T1: lock time at 600 MHz with one switch and the weakest loop
  {
    Setup s;
    s.base = &tt;
    s.freq = 600e6;
    s.gain_line = SLOW;
    s.a0 = 0.024;
    s.name = "T1 lock time 600MHz one switch a0=0.024";
    add(s, [](const Result& r, const Setup& s) {
      std::string lock = expect_lock(r, s, SLOW);
      if (!lock.empty()) return lock;
      if (r.switches != 1) return std::to_string(r.switches) + " switches";
      double micro = r.lock_ticks * 8.0 / s.freq * 1e6;
      return micro <= 2.0 ? std::string("") : fmt("lock after %.2f us", micro);
    });
  }
  return cases;
}

}  // namespace

int main(int argc, char** argv) {
  std::map<std::string, std::string> files;
  std::string probe, trace;
  for (int i = 1; i + 1 < argc; i += 2) {
    std::string key = argv[i];
    if (key == "--tt" || key == "--ss" || key == "--ff") files[key.substr(2)] = argv[i + 1];
    else if (key == "--probe") probe = argv[i + 1];
    else if (key == "--trace") trace = argv[i + 1];
    else {
      std::fprintf(stderr, "logic_bench: unknown option %s\n", key.c_str());
      return 2;
    }
  }
  std::clock_t begin = std::clock();
  try {
    if (!probe.empty()) {
      Params p = read_params(probe);
      double v = lock_vctrl(p, FAST, 1.25e-9, p.phase_offset);
      std::printf("fast_delay_0v89_ps = %.2f\n", p.line[FAST].tune.at(0.89) * 1e12);
      std::printf("slow_delay_0v89_ps = %.2f\n", p.line[SLOW].tune.at(0.89) * 1e12);
      std::printf("fast_lock_vctrl_800 = %.4f\n", v);
      std::printf("fast_gain_800_ps_per_v = %.1f\n", p.line[FAST].tune.gain(v) * 1e12);
      std::printf("fast_a0_800 = %.4f\n", loop_gain(p, FAST, 1.25e-9, p.phase_offset, 0));
      std::printf("charge_code1_plus20ps_fc = %.4f\n", p.law[1].at(20e-12) * 1e15);
      std::printf("charge_code1_minus150ps_fc = %.4f\n", p.law[1].at(-150e-12) * 1e15);
      return 0;
    }
    for (const char* corner : {"tt", "ss", "ff"})
      if (!files.count(corner)) throw std::runtime_error(std::string("no parameter file for ") + corner);
    Params tt = read_params(files["tt"]), ss = read_params(files["ss"]), ff = read_params(files["ff"]);
    VerilatedContext context;
    context.quiet(true);
    std::vector<Case> cases = build_cases(tt, ss, ff);
    int failures = 0;
    for (const Case& c : cases) {
      bool traced = !trace.empty() && c.setup.name.find(trace) != std::string::npos;
      if (traced) std::fprintf(stderr, "TRACE %s\n", c.setup.name.c_str());
      Result r = run(c.setup, context, traced);
      std::string miss = r.failure.empty() ? c.check(r, c.setup) : r.failure;
      if (!miss.empty()) ++failures;
      std::string summary = r.failure.empty() ? describe(r) + (miss.empty() ? "" : " -- " + miss) : miss;
      std::printf("%s %s: %s\n", miss.empty() ? "pass" : "FAIL", c.setup.name.c_str(), summary.c_str());
    }
    std::printf("runs = %zu\n", cases.size());
    std::printf("failures = %d\n", failures);
    std::printf("bench_cpu_s = %.2f\n", double(std::clock() - begin) / CLOCKS_PER_SEC);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "logic_bench: %s\n", error.what());
    return 1;
  }
  return 0;
}
