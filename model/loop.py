"""The edge-by-edge time-domain loop model of RUDI (model, not schematic).

Every block is a measured figure of the same corner's block benches (the parameter file,
model/params/CORNER.json, written by benches/model.py); the logic is outside: the Python mirror of
rudi_ctrl (model/ctrl.py) or the cocotb bench drives the plant through apply() and next_event().

What is modelled, block by block (t in seconds, phase in VCO cycles):

  reference   rising edges t_ref(k) = t_ref(0) + k Tref + tau_ref(k), tau_ref seeded timing noise
              (white and flicker, params["noise"]["ref"]); falling edges half a period later.
  VCO         phi(t) = integral of f_band(vctrl(s)) + df(s) ds, f_band the measured tuning curve
              of the selected band, interpolated in vctrl (monotone cubic through the measured
              points on a 1 mV table, linear beyond the measured range); df the VCO's own noise
              as frequency noise: white FM (S_df = s_phi_white, Hz^2/Hz) plus flicker FM
              (S_df = s_phi_flicker / f), scaled by (f_out / f_osc)^2, one value a reference period.
              A VCO rising edge is where phi crosses an integer.
  divider     counts VCO edges; at each terminal count (the edge where phi reaches phi_tc) it takes
              the ratio n presented now: the next terminal count is at phi_tc + n. div rises
              clk_to_div later (mmd.clk_to_div_s; taken as under a VCO period if the file has none).
  DTC         retimes div on the next VCO edge (phi_tc + 1, or + 2 if clk_to_div is longer than a
              VCO period): the ramp starts there (fb falls, code taken), and fb rises
              delay_s[code] later: the measured delay of every code, INL included, from the
              retiming edge, plus seeded delay noise (white sigma_edge_s and flicker). dtc_en = 0:
              a fixed bypass delay (dtc.bypass_s; the code-0 delay if the file has none).
  PFD         up rises at a reference edge, dn at a fb edge; once both are high both stay high
              for the measured reset pulse (pfd.reset_pulse_s) after the later one and then fall.
              Edges that come during the reset pulse are lost, as the flops are held in reset.
              The flops run whether the pump is enabled or not, so the PFD keeps the pairing
              of its first edges: a reference that starts long before the first fb edge pairs
              each of its edges with the fb edge after it (ref_start sets where it starts).
  early       the sampler flop: at each reference edge it takes early = 1 when fb came before
              that edge by more than early.threshold_s (how far fb comes first where it flips), else 0.
  pump        while up (dn) is high, i_up (i_dn) of the selected pump code, measured against
              vctrl and interpolated linearly (held at the end values beyond the measured range),
              flows into (out of) vctrl; pump noise as a seeded charge a reference period at the
              end of each reset pulse (white and flicker current noise times the on-fraction).
              The logic's balance word bal (0..63) scales the up current of every code by
              bal_gain(bal): cp.bal_ratio[bal] where the file has the table (the measured up
              current at each trim code over that at the mid code, benches/model.py: the
              trim's two halves step by different amounts), else 1 + bal_step (bal - bal_mid)
              (cp.bal_step and cp.bal_mid of the parameter file). A file with cp.bal_bits is
              of a pump with the trim, and must then give bal_step and bal_mid (check_params);
              a file without cp.bal_step is of a pump without the trim, and bal moves nothing
              (BAL_STEP 0); BAL_MID 32 when it has no cp.bal_mid. The trim's design step is
              DESIGN_BAL_STEP, 0.5 % a code (about +-16 % of the up current; rtl/rudi_bal.sv),
              which cases of a pump with the trim set in their parameter file).
              cp_en = 0 or bias_en = 0: no current. hold = 1: no pump current, and vctrl is
              driven to hold.vctrl_v through a conductance G (the follower of the hold stack),
              sized so that the filter's slow mode approaches the level with the time constant hold.tau_s
              (hold_conductance; tau_s from the file, else HOLD_TAU_S): a first-order approach.
  filter      R1 in series with C1, C2 in parallel, both to ground, integrated exactly between
              events for a constant current (closed form; with hold, the matrix exponential by
              the eigenvalues of the 2 x 2 system). The pump current is taken constant over a
              sub-step of at most PUMP_STEP_S. vctrl stays within the supply rails, 0 to vdd_v
              (the parameter file's supply): at the end of each step it is clamped there, as a
              saturated pump delivers no charge beyond a rail.
  bias_en = 0 leaves the VCO on its curve (the fixed footer's mirror is not modelled off).

Cost: plain Python on floats, about 0.1 ms of CPU a reference cycle for the plant alone and
0.2 ms with the logic's Python mirror: a 20 us cold start (5000 cycles) in 0.9 to 1.0 s, its
Plant calls alone 0.35 to 0.55 s (least of 4 to 8 runs on this shared machine, whose CPU times
vary by tens of percent from hour to hour). next_event writes its step out on local names (see
there); the stepping by the block methods that it replaced (commit 74ddd53) took 2.2 times the
instructions (callgrind, the same cold start's Plant calls) and twice the CPU. numba is not
needed for it.

The event API (the interface that the logic, in Python or cocotb, drives):
  plant = Plant(params, seed=1, noise=True);  plant.set_vctrl(v) for presets
  plant.apply(controls)          dict with band, n, code, icp, dtc_en, cp_en, hold, bias_en,
                                 bal (bal_mid until a control gives it)
                                 (other keys are ignored; a value out of range raises)
  ev = plant.next_event()        the next clock edge the logic sees: ev.kind in
                                 ("ref", "ref_fall", "fb", "fb_fall"), ev.t, ev.early
  plant.next_event(until=t)      the same, or None with the plant at t if no edge comes first
  plant.state()                  t, vctrl, f_out, band, phase error of the last edge pair, ...
ev.early is the level of the sampler's output at that moment: at a "ref" event, the value it held
before that edge (the flop's new value appears after its clock-to-output delay), at the others the
value taken at the last reference edge.
"""
from bisect import bisect_left
from dataclasses import dataclass
import math

import numpy as np

EVENT_KINDS = ("ref", "ref_fall", "fb", "fb_fall")
NOISE_SOURCES = ("ref", "dtc", "cp", "vco", "lpf")
CONTROL_KEYS = ("band", "n", "code", "icp", "dtc_en", "cp_en", "hold", "bias_en", "bal")
N_RANGE = (12, 17)
_CONTROL_RANGES = tuple((k,) + {"band": (0, 15), "n": N_RANGE, "code": (0, 255),
                                 "icp": (0, 3), "bal": (0, 63)}.get(k, (0, 1))
                        for k in CONTROL_KEYS)
BAL_STEP = 0.0            # the up current's step a balance code when the parameter file gives
                          # no cp.bal_step: the product's pump has no balance trim yet
                          # (signoff/pending pump_balance_trim), so bal moves nothing there
DESIGN_BAL_STEP = 0.005   # the trim's design step (0.5 % a code), for cases of a pump with it
BAL_MID = 32              # the code of no trim
HOLD_TAU_S = 0.19e-6      # time constant of the hold approach when the file gives none: the
                          # cp.sp header gives 0.57 us to settle from 0.15 or 0.55 V to 10 mV at
                          # tt, ln(0.2 / 0.01) = 3 time constants; that is about R1 C1 itself,
                          # i.e. a follower far stronger than R1 (see hold_conductance)
PUMP_STEP_S = 0.2e-9      # longest sub-step with the pump on (its current follows vctrl)
STEP_S = 1.0e-9           # longest step otherwise (the phase integral's quadrature)
TABLE_DV = 1e-3           # the VCO curves' interpolation table step (V)
_GL_X = (0.5 - math.sqrt(15) / 10, 0.5, 0.5 + math.sqrt(15) / 10)   # 3-point Gauss-Legendre
_GL_W = (5 / 18, 8 / 18, 5 / 18)


class ParamsError(ValueError):
    """A parameter file that is missing a figure, or holds one that is garbled."""


def _num(x, name, positive=False):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ParamsError("%s: not a number: %r" % (name, x))
    if not math.isfinite(v):
        raise ParamsError("%s: not finite: %r" % (name, x))
    if positive and v <= 0:
        raise ParamsError("%s: must be positive, not %r" % (name, v))
    return v


def _arr(x, name, shape=None):
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise ParamsError("%s: not an array of numbers" % name)
    if shape is not None and a.shape != shape:
        raise ParamsError("%s: shape %s, expected %s" % (name, a.shape, shape))
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise ParamsError("%s: empty or not finite" % name)
    return a


def check_params(p):
    """Check a parameter dict (the schema of model/params/CORNER.json); raise ParamsError."""
    if not isinstance(p, dict):
        raise ParamsError("params must be a dict")
    try:
        fref = _num(p["fref_hz"], "fref_hz", positive=True)
        _num(p["vdd_v"], "vdd_v", positive=True)
        vg = _arr(p["vco"]["vctrl_v"], "vco.vctrl_v")
        if vg.ndim != 1 or vg.size < 3 or not np.all(np.diff(vg) > 0):
            raise ParamsError("vco.vctrl_v: at least 3 increasing values")
        f = _arr(p["vco"]["f_hz"], "vco.f_hz", (16, vg.size))
        if np.any(f <= 0):
            raise ParamsError("vco.f_hz: frequencies must be positive")
        cg = _arr(p["cp"]["vctrl_v"], "cp.vctrl_v")
        if cg.ndim != 1 or cg.size < 2 or not np.all(np.diff(cg) > 0):
            raise ParamsError("cp.vctrl_v: at least 2 increasing values")
        iu = _arr(p["cp"]["i_up_a"], "cp.i_up_a", (4, cg.size))
        idn = _arr(p["cp"]["i_dn_a"], "cp.i_dn_a", (4, cg.size))
        if np.any(iu < 0) or np.any(idn < 0):
            raise ParamsError("cp currents are magnitudes: negative value")
        _num(p["pfd"]["reset_pulse_s"], "pfd.reset_pulse_s", positive=True)
        for k in ("r1_ohm", "c1_f", "c2_f"):
            _num(p["lpf"][k], "lpf." + k, positive=True)
        d = _arr(p["dtc"]["delay_s"], "dtc.delay_s", (256,))
        if np.any(d <= 0):
            raise ParamsError("dtc.delay_s: delays must be positive")
        _num(p["dtc"]["lsb_s"], "dtc.lsb_s", positive=True)
        _num(p["early"]["threshold_s"], "early.threshold_s")
        _num(p["hold"]["vctrl_v"], "hold.vctrl_v", positive=True)
        if "clk_to_div_s" in p.get("mmd", {}):
            _num(p["mmd"]["clk_to_div_s"], "mmd.clk_to_div_s", positive=True)
        if "bypass_s" in p["dtc"]:
            _num(p["dtc"]["bypass_s"], "dtc.bypass_s", positive=True)
        if "tau_s" in p["hold"]:
            _num(p["hold"]["tau_s"], "hold.tau_s", positive=True)
        _check_bal(p["cp"])
        nz = p["noise"]
        _num(nz["vco"]["f_osc_hz"], "noise.vco.f_osc_hz", positive=True)
        for k in ("s_phi_white", "s_phi_flicker"):
            if _num(nz["vco"][k], "noise.vco." + k) < 0:
                raise ParamsError("noise.vco.%s negative" % k)
        _num(p["temp_c"], "temp_c")              # R1's thermal noise (model/noise.py)
        for j, q in enumerate(nz.get("vco_points") or []):
            name = "noise.vco_points[%d]" % j
            if not isinstance(q, dict):
                raise ParamsError("%s: not a dict" % name)
            _num(q["f_osc_hz"], name + ".f_osc_hz", positive=True)
            _num(q["vctrl_v"], name + ".vctrl_v", positive=True)
            for k in ("s_phi_white", "s_phi_flicker"):
                if _num(q[k], "%s.%s" % (name, k)) < 0:
                    raise ParamsError("%s.%s negative" % (name, k))
        for src, keys in (("cp", ("s_i_white_a2_hz", "s_i_flicker_a2", "on_fraction")),
                          ("ref", ("s_t_white_s2_hz", "s_t_flicker_s2")),
                          ("dtc", ("sigma_edge_s", "s_t_flicker_s2"))):
            for k in keys:
                if _num(nz[src][k], "noise.%s.%s" % (src, k)) < 0:
                    raise ParamsError("noise.%s.%s negative" % (src, k))
        # the pump's balance-loop peak (benches/noise_cp.py, model/noise.py cp_peak_psd): all
        # three keys or none; none is a file of the pump before the self-balanced one (two
        # terms, no balance loop), read as a pump without the peak
        peak_keys = ("s_i_peak_a2_hz", "f_peak_hz", "q_peak")
        have = [k for k in peak_keys if k in nz["cp"]]
        if have and len(have) != len(peak_keys):
            raise ParamsError("noise.cp: the balance-loop peak needs %s; the file has only %s"
                              % (", ".join(peak_keys), ", ".join(have)))
        if have:
            if _num(nz["cp"]["s_i_peak_a2_hz"], "noise.cp.s_i_peak_a2_hz") < 0:
                raise ParamsError("noise.cp.s_i_peak_a2_hz negative")
            _num(nz["cp"]["f_peak_hz"], "noise.cp.f_peak_hz", positive=True)
            _num(nz["cp"]["q_peak"], "noise.cp.q_peak", positive=True)
    except KeyError as e:
        raise ParamsError("missing figure %s" % e)
    except TypeError as e:
        raise ParamsError("garbled parameter file: %s" % e)
    # a check of the unit: 250 MHz is the IP's reference; the logic bench's out-of-range cases
    # take references up to about twice that (above the fast corner's band 0 at N = 16)
    if not 1.0e8 <= fref <= 6.25e8:
        raise ParamsError("fref_hz %g: not a reference frequency of this IP (units?)" % fref)
    return p


BAL_BITS = 6              # the balance word's width (rtl/rudi_bal.sv, circuits/cp.sp bal0..bal5)
BAL_RATIO_MID_TOL = 1e-9  # cp.bal_ratio at bal_mid: 1 (the table is against the mid code)


def _check_bal(cp):
    """The balance trim's figures of the parameter file's cp part. cp.bal_bits (the pump's trim
    bits, which benches/model.py reads from the netlist's cp cell) marks a pump with the trim:
    then cp.bal_step and cp.bal_mid must be there. bal_step: positive, and small enough that no
    code reverses the up current (1 + bal_step (bal - bal_mid) > 0 at every code, with room:
    63 bal_step < 1); bal_mid: a code of the word. cp.bal_ratio, where given: one positive
    finite ratio a code (2^bal_bits of them), 1 at bal_mid, below 1 at code 0 and above 1 at
    the top code (more up current with a higher code, as rudi_bal steps it: a swapped table
    would drive the calibration the wrong way)."""
    has = "bal_bits" in cp
    if has:
        bits = _num(cp["bal_bits"], "cp.bal_bits")
        if bits != BAL_BITS:
            raise ParamsError("cp.bal_bits %r: the logic's balance word has %d bits" % (
                cp["bal_bits"], BAL_BITS))
        for k in ("bal_step", "bal_mid"):
            if k not in cp:
                raise ParamsError("missing figure 'cp.%s' (the pump has the balance trim: "
                                  "cp.bal_bits)" % k)
    top = (1 << BAL_BITS) - 1
    st = None
    if "bal_step" in cp:
        st = _num(cp["bal_step"], "cp.bal_step", positive=True)
        if st * top >= 1.0:
            raise ParamsError("cp.bal_step %g: the trim would reverse the up current" % st)
    m = BAL_MID
    if "bal_mid" in cp:
        m = _num(cp["bal_mid"], "cp.bal_mid")
        if not 0 <= m <= top or m != int(m):
            raise ParamsError("cp.bal_mid %g not a code of the word's 0..%d" % (m, top))
    if "bal_ratio" in cp:
        if st is None:
            raise ParamsError("cp.bal_ratio without cp.bal_step")
        r = _arr(cp["bal_ratio"], "cp.bal_ratio", (top + 1,))
        if np.any(r <= 0):
            raise ParamsError("cp.bal_ratio: a ratio that is not positive reverses the current")
        if abs(r[int(m)] - 1.0) > BAL_RATIO_MID_TOL:
            raise ParamsError("cp.bal_ratio[%d] %r: the table is against the mid code (1)" % (
                int(m), float(r[int(m)])))
        if not (r[0] < 1.0 < r[top]):
            raise ParamsError("cp.bal_ratio: %r at code 0 and %r at %d: not more up current "
                              "with a higher code" % (float(r[0]), float(r[top]), top))


def bal_gain(cp, bal):
    """The up current's factor at balance word BAL for the parameter file's cp part CP:
    cp.bal_ratio[bal] where the file has the measured table, else 1 + bal_step (bal - bal_mid)
    (BAL_STEP, BAL_MID where the file gives none). Raises ValueError on a code outside the
    word."""
    if not (isinstance(bal, (int, np.integer)) and 0 <= int(bal) < 1 << BAL_BITS):
        raise ValueError("bal %r: not a code of the %d-bit word" % (bal, BAL_BITS))
    if "bal_ratio" in cp:
        return float(cp["bal_ratio"][int(bal)])
    return 1.0 + float(cp.get("bal_step", BAL_STEP)) * (int(bal) - float(cp.get("bal_mid",
                                                                                 BAL_MID)))


# ---------------------------------------------------------------------------------------------
# Seeded noise, one sample a reference period
# ---------------------------------------------------------------------------------------------

def hold_conductance(r1, c1, c2, tau):
    """G (S) from vctrl to the hold level such that the slower eigenvalue of the filter with G
    is -1 / tau. The filter with G has the characteristic polynomial
        l^2 + l ((g1 + G) / C2 + g1 / C1) + G g1 / (C1 C2),  g1 = 1 / R1,
    which is linear in G at l = -1 / tau. The slow mode can't be faster than R1 C1 (G -> inf):
    for tau <= 1.02 R1 C1 the follower is taken as G = 100 / R1, a time constant within 1 % of
    R1 C1."""
    g1 = 1.0 / r1
    if not tau > 1.02 * r1 * c1:
        return 100.0 * g1
    num = (g1 / tau) * (1 / c2 + 1 / c1) - 1 / tau ** 2
    den = (1 / c2) * (g1 / c1 - 1 / tau)
    return num / den


class NoiseStream:
    """Samples x_k at rate fs whose one-sided PSD is white + flicker / f.

    White part: independent normal samples of variance white * fs / 2. Flicker part: a sum of
    first-order (AR(1)) processes with corners spaced by r = 10^(1/3) from FLICKER_FMIN to fs / 4,
    each of variance flicker ln r (a bank of Lorentzians of equal variance spaced evenly in
    log f adds up to flicker / f between its end corners, within about 0.3 dB).
    Deterministic for a given numpy Generator."""
    FLICKER_FMIN = 1e3
    BLOCK = 4096

    def __init__(self, rng, fs, white, flicker):
        self.rng = rng
        self.fs = fs
        self.sw = math.sqrt(max(white, 0.0) * fs / 2)
        self.flicker = max(flicker, 0.0)
        r = 10 ** (1 / 3)
        self.fc = []
        f = self.FLICKER_FMIN
        while f < fs / 4:
            self.fc.append(f)
            f *= r
        self.a = np.exp(-2 * np.pi * np.array(self.fc) / fs)
        self.sig = math.sqrt(self.flicker * math.log(r))
        self.state = rng.standard_normal(len(self.fc)) * self.sig if self.flicker > 0 else None
        self.buf = []
        self.i = 0

    def _fill(self):
        n = self.BLOCK
        x = self.rng.standard_normal(n) * self.sw
        if self.state is not None:
            from scipy.signal import lfilter
            for j, a in enumerate(self.a):
                w = self.rng.standard_normal(n) * self.sig * math.sqrt(1 - a * a)
                y, zf = lfilter([1.0], [1.0, -a], w, zi=[a * self.state[j]])
                self.state[j] = y[-1]
                x += y
        self.buf = x.tolist()         # Python floats: the same values, cheaper to take one by one
        self.i = 0

    def next(self):
        i = self.i
        if i >= len(self.buf):
            self._fill()
            i = 0
        self.i = i + 1
        return self.buf[i]


class _Silent:
    def next(self):
        return 0.0


@dataclass(frozen=True)
class Event:
    kind: str
    t: float
    early: bool


def _event(kind, t, early, _new=object.__new__):
    """Event(kind, t, early), made without the frozen dataclass's checked __init__ (a third of
    its cost): the same class, fields and value."""
    e = _new(Event)
    d = e.__dict__
    d["kind"] = kind
    d["t"] = t
    d["early"] = early
    return e


# ---------------------------------------------------------------------------------------------
# The plant
# ---------------------------------------------------------------------------------------------

class Plant:
    """The analog loop at one corner, event by event (see the module's text)."""

    def __init__(self, params, seed=1, noise=True, t_first_ref=None, vctrl0=0.0, record=False,
                 ref_start=None):
        """params: the corner's parameter dict; seed: the noise streams' seed (one stream a
        source, each from its own child seed); noise: True (all sources), False, or a set of
        names from NOISE_SOURCES; t_first_ref: where a reference edge falls (the edges run at
        fref through it, the first one in (0, Tref]); vctrl0: vctrl and vc1 at t = 0 (a dead
        supply leaves 0 V); record: keep edge lists in self.rec; ref_start: the time (s) at
        which the reference starts: its edges before it are absent (the receiver stays low),
        the first one is the first of the grid at or after ref_start (default: from t = 0)."""
        p = check_params(params)
        self.params = p
        self.fref = float(p["fref_hz"])
        self.tref = 1.0 / self.fref
        self.vdd = float(p["vdd_v"])
        # filter
        self.r1 = float(p["lpf"]["r1_ohm"])
        self.c1 = float(p["lpf"]["c1_f"])
        self.c2 = float(p["lpf"]["c2_f"])
        self.ct = self.c1 + self.c2
        self.tau = self.r1 * self.c1 * self.c2 / self.ct
        self.v_hold = float(p["hold"]["vctrl_v"])
        self.g_hold = hold_conductance(self.r1, self.c1, self.c2,
                                       float(p["hold"].get("tau_s", HOLD_TAU_S)))
        a = np.array([[-(1 / self.r1 + self.g_hold) / self.c2, 1 / (self.r1 * self.c2)],
                      [1 / (self.r1 * self.c1), -1 / (self.r1 * self.c1)]])
        lam, vec = np.linalg.eig(a)
        self._hold_a = a
        self._hold_lam = [float(x) for x in lam.real]
        self._hold_vec = vec.real
        self._hold_ivec = np.linalg.inv(vec.real)
        self._hold_vecl = vec.real.tolist()
        self._hold_xeq = {}          # pump current -> the hold's equilibrium (v2, v1)
        # VCO tables (monotone cubic through the measured points, 1 mV steps)
        from scipy.interpolate import PchipInterpolator
        vg = np.asarray(p["vco"]["vctrl_v"], float)
        self.vt0 = float(vg[0])
        self.vt1 = float(vg[-1])
        nt = int(round((self.vt1 - self.vt0) / TABLE_DV))
        vt = np.linspace(self.vt0, self.vt1, nt + 1)
        self.dvt = (self.vt1 - self.vt0) / nt
        self.ftab = []
        self.fslope = []
        for b in range(16):
            pc = PchipInterpolator(vg, np.asarray(p["vco"]["f_hz"][b], float))
            self.ftab.append([float(x) for x in pc(vt)])
            d = pc.derivative()
            self.fslope.append((float(d(self.vt0)), float(d(self.vt1))))
        # the step of each table interval, for the interpolation
        self._fdtab = [[tab[k + 1] - tab[k] for k in range(len(tab) - 1)] for tab in self.ftab]
        # pump
        self.cpv = [float(x) for x in p["cp"]["vctrl_v"]]
        self.iup = [[float(x) for x in row] for row in p["cp"]["i_up_a"]]
        self.idn = [[float(x) for x in row] for row in p["cp"]["i_dn_a"]]
        self.bal_step = float(p["cp"].get("bal_step", BAL_STEP))
        self.bal_mid = float(p["cp"].get("bal_mid", BAL_MID))
        self.bal_ratio = ([float(x) for x in p["cp"]["bal_ratio"]] if "bal_ratio" in p["cp"]
                          else None)
        self._iup_bal = {}           # (code, bal) -> the up current row scaled by the trim
        # PFD, early, DTC, divider
        self.w_rst = float(p["pfd"]["reset_pulse_s"])
        self.thr = float(p["early"]["threshold_s"])
        self.dly = [float(x) for x in p["dtc"]["delay_s"]]
        self.bypass = float(p["dtc"].get("bypass_s", self.dly[0]))
        # without a measured figure: div is retimed on the next VCO edge (benches/mmd.py gives
        # 39 to 67 ps at the three corners, under a VCO period)
        self.clk_to_div = float(p.get("mmd", {}).get("clk_to_div_s", 0.0))
        # noise, one stream a source, each from its own seed
        nz = p["noise"]
        self.f_osc = float(nz["vco"]["f_osc_hz"])
        if noise is True or noise is False:
            on = set(NOISE_SOURCES) if noise else set()
        else:
            on = set(noise)
            bad = on - set(NOISE_SOURCES)
            if bad:
                raise ValueError("unknown noise sources %s" % sorted(bad))
        self.noise = on
        # one child seed a source in NOISE_SOURCES' order (lpf, added last, leaves the other
        # four streams as they were: SeedSequence's children go by their index)
        ss = np.random.SeedSequence(int(seed)).spawn(len(NOISE_SOURCES))
        rngs = dict(zip(NOISE_SOURCES, (np.random.default_rng(s) for s in ss)))
        silent = _Silent()
        self.n_vco = NoiseStream(rngs["vco"], self.fref, float(nz["vco"]["s_phi_white"]),
                                 float(nz["vco"]["s_phi_flicker"])) if "vco" in on else silent
        onf = float(nz["cp"]["on_fraction"])
        self.n_cp = NoiseStream(rngs["cp"], self.fref, float(nz["cp"]["s_i_white_a2_hz"]) * onf,
                                float(nz["cp"]["s_i_flicker_a2"]) * onf) if "cp" in on else silent
        self.n_ref = NoiseStream(rngs["ref"], self.fref, float(nz["ref"]["s_t_white_s2_hz"]),
                                 float(nz["ref"]["s_t_flicker_s2"])) if "ref" in on else silent
        s_dtc = float(nz["dtc"]["sigma_edge_s"])
        # white part given as the rms of one edge: S = 2 sigma^2 / fs
        self.n_dtc = NoiseStream(rngs["dtc"], self.fref, 2 * s_dtc ** 2 / self.fref,
                                 float(nz["dtc"]["s_t_flicker_s2"])) if "dtc" in on else silent
        # R1's thermal noise: a voltage in series with R1, white 4 k T R1 (model/noise.py), one
        # value a reference period, held over it (its PSD is 4 k T R1 below fref / 2)
        from model import noise as _noise
        self.n_lpf = NoiseStream(rngs["lpf"], self.fref, _noise.lpf_voltage_psd(p),
                                 0.0) if "lpf" in on else silent
        self.vn = 0.0                # R1's noise voltage over this reference period
        # controls (all off: the state after reset of the logic)
        self.ctl = dict(band=0, n=16, code=0, icp=0, dtc_en=0, cp_en=0, hold=0, bias_en=0,
                        bal=int(round(self.bal_mid)))
        self._ctl_seen = None        # the controls next_event's tables were taken for
        self._band_fns = {}          # band -> next_event's functions of that band
        # state
        self.t = 0.0
        self.v2 = float(vctrl0)      # vctrl, on C2
        self.v1 = float(vctrl0)      # the node between R1 and C1, plus R1's noise voltage vn:
                                     # the filter sees (v2 - v1) / R1 through R1, so with vn
                                     # held over a period v1 carries it (C1's own voltage is
                                     # v1 - vn)
        self.phi = 0.0               # VCO phase, cycles
        self.df = 0.0                # VCO frequency noise over this reference period (Hz)
        self.phi_tc = float(self.ctl["n"])      # phase of the next terminal count
        self.phi_retime = None
        self.code_ramp = 0
        self.t_fb = None             # the pending fb rising edge
        # reference
        self.k_ref = 0
        self.t_ref0 = self.tref if t_first_ref is None else float(t_first_ref)
        while self.t_ref0 - self.tref > 0:     # the first edge after t = 0
            self.t_ref0 -= self.tref
        if ref_start is not None:
            ref_start = float(ref_start)
            if not math.isfinite(ref_start):
                raise ValueError("ref_start %r is not finite" % ref_start)
            if ref_start > self.t_ref0:
                self.k_ref = int(math.ceil((ref_start - self.t_ref0) / self.tref - 1e-9))
        self.t_ref_next = self.t_ref0 + self.k_ref * self.tref + self.n_ref.next()
        self.t_ref_fall = None
        # PFD
        self.up = False
        self.dn = False
        self.t_reset = None
        self.t_up_on = None
        self.t_dn_on = None
        self.early = False
        self.t_early_decide = None
        # last edges, for state()
        self.last_ref = None
        self.last_fb = None
        self.record = record
        self.rec = {"ref": [], "fb": [], "tc": [], "tc_phi": [], "ref_phi": [], "ref_vctrl": [],
                    "ref_band": []} if record else None

    # ---- presets and controls ----

    def set_vctrl(self, v):
        """Preset vctrl (both filter capacitors at v, as an .ic on vctrl and vc1)."""
        v = float(v)
        if not (math.isfinite(v) and -0.1 <= v <= self.vdd + 0.1):
            raise ValueError("vctrl %r outside the supply" % v)
        self.v2 = v
        self.v1 = v + self.vn

    def apply(self, controls):
        """Take the logic's outputs (dict; unknown keys are ignored, out-of-range values raise)."""
        if not isinstance(controls, dict):
            raise TypeError("controls must be a dict")
        new = dict(self.ctl)
        for k, lo, hi in _CONTROL_RANGES:
            if k not in controls:
                continue
            v = controls[k]
            if type(v) is int and lo <= v <= hi:      # the common case, taken as it is
                new[k] = v
                continue
            if isinstance(v, bool):
                v = int(v)
            if not isinstance(v, (int, np.integer)):
                raise ValueError("control %s = %r is not an integer" % (k, v))
            v = int(v)
            if not lo <= v <= hi:
                raise ValueError("control %s = %d outside %d..%d" % (k, v, lo, hi))
            new[k] = v
        self.ctl = new

    # ---- blocks ----

    def f_vco(self, v, band=None):
        """The measured tuning curve of `band` at vctrl v (Hz), without noise."""
        b = self.ctl["band"] if band is None else band
        tab = self.ftab[b]
        if v <= self.vt0:
            f = tab[0] + (v - self.vt0) * self.fslope[b][0]
        elif v >= self.vt1:
            f = tab[-1] + (v - self.vt1) * self.fslope[b][1]
        else:
            x = (v - self.vt0) / self.dvt
            i = int(x)
            if i >= len(tab) - 1:
                i = len(tab) - 2
            f = tab[i] + (x - i) * self._fdtab[b][i]
        return f if f > 1e8 else 1e8

    def _pump(self, v):
        """Net pump current into vctrl now (A)."""
        c = self.ctl
        if not (c["cp_en"] and c["bias_en"]) or c["hold"]:
            return 0.0
        if not (self.up or self.dn):
            return 0.0
        g = self.cpv
        if v <= g[0]:
            j, x = 0, 0.0
        elif v >= g[-1]:
            j, x = len(g) - 2, 1.0
        else:
            j = 0
            while g[j + 1] < v:
                j += 1
            x = (v - g[j]) / (g[j + 1] - g[j])
        code = c["icp"]
        i = 0.0
        if self.up:
            r = self.iup_row(code, c["bal"])
            i += r[j] + x * (r[j + 1] - r[j])
        if self.dn:
            r = self.idn[code]
            i -= r[j] + x * (r[j + 1] - r[j])
        return i

    def bal_gain(self, bal):
        """The up current's factor at balance word bal (module function bal_gain)."""
        if self.bal_ratio is not None:
            return self.bal_ratio[int(bal)]
        return 1.0 + self.bal_step * (bal - self.bal_mid)

    def iup_row(self, code, bal):
        """The up current of pump code `code` against cp.vctrl_v, scaled by the balance word:
        i_up bal_gain(bal)."""
        key = (code, bal)
        r = self._iup_bal.get(key)
        if r is None:
            g = self.bal_gain(bal)
            r = self._iup_bal[key] = [x * g for x in self.iup[code]]
        return r

    # ---- the filter between events: v2(s) = a + b s + sum c_k exp(l_k s) ----

    def _coeffs(self, i):
        if self.ctl["hold"]:
            return ("h",) + self._hold_coeffs(i, self.v2, self.v1)
        q0 = self.c1 * self.v1 + self.c2 * self.v2
        d0 = self.v2 - self.v1
        dinf = i * self.tau / self.c2
        return ("p", q0, d0 - dinf, dinf, i)

    def _hold_coeffs(self, i, v2, v1):
        """The "h" coefficients (hold) from (v2, v1): x0, x1, l0, l1, a0, a1, b0, b1."""
        # the equilibrium for this current, solved once (i is 0.0 under hold: no pump)
        xq = self._hold_xeq.get(i)
        if xq is None:
            bvec = np.array([(i + self.g_hold * self.v_hold) / self.c2, 0.0])
            xeq = -np.linalg.solve(self._hold_a, bvec)
            xq = self._hold_xeq[i] = (xeq, float(xeq[0]), float(xeq[1]))
        xeq, x0, x1 = xq
        c0, c1 = (self._hold_ivec @ (np.array([v2, v1]) - xeq)).tolist()
        (e00, e01), (e10, e11) = self._hold_vecl
        l0, l1 = self._hold_lam
        return (x0, x1, l0, l1, c0 * e00, c1 * e01, c0 * e10, c1 * e11)

    def _v(self, co, s):
        """(v2, v1) at s seconds after the step's start."""
        if co[0] == "p":
            _, q0, dd, dinf, i = co
            q = q0 + i * s
            d = dinf + dd * math.exp(-s / self.tau)
            return (q + self.c1 * d) / self.ct, (q - self.c2 * d) / self.ct
        _, x0, x1, l0, l1, a0, a1, b0, b1 = co
        e0, e1 = math.exp(l0 * s), math.exp(l1 * s)
        return x0 + a0 * e0 + a1 * e1, x1 + b0 * e0 + b1 * e1

    def _phase(self, co, s):
        """VCO phase gained over [0, s] of the step (cycles): Gauss-Legendre on f(v2)."""
        acc = 0.0
        for x, w in zip(_GL_X, _GL_W):
            acc += w * self.f_vco(self._v(co, x * s)[0])
        return (acc + self.df) * s

    def _advance(self, co, s, dphi=None):
        """Step the state by s; dphi, when given, is _phase(co, s) already computed."""
        if s <= 0:
            return
        self.phi += self._phase(co, s) if dphi is None else dphi
        self.v2, self.v1 = self._v(co, s)
        self._clamp()
        self.t += s

    def _clamp(self):
        """vctrl within the supply rails: the pump's output devices (and the hold follower)
        leave the rails no further than 0 and vdd, so a charge that would take vctrl beyond
        a rail is not delivered (the pump saturates)."""
        if self.v2 > self.vdd:
            self.v2 = self.vdd
        elif self.v2 < 0.0:
            self.v2 = 0.0

    # ---- events ----

    def _target(self):
        if self.phi_retime is not None and self.phi_retime < self.phi_tc:
            return self.phi_retime, "retime"
        return self.phi_tc, "tc"

    def _timed(self):
        """The next timed (non-VCO) event: (time, kind)."""
        best = (self.t_ref_next, "ref")
        for t, k in ((self.t_ref_fall, "ref_fall"), (self.t_reset, "reset"),
                     (self.t_fb, "fb"), (self.t_early_decide, "early")):
            if t is not None and t < best[0]:
                best = (t, k)
        return best

    def _tables(self):
        """What next_event takes from the controls, for the controls now (apply() makes a new
        dict, so a change is seen by identity), and the constants it uses, in one tuple."""
        c = self.ctl
        b, code = c["band"], c["icp"]
        self._ctl_seen = c
        fns = self._band_fns.get(b)
        if fns is None:
            fns = self._band_fns[b] = self._make_band_fns(b)
        g = self.cpv
        self._tabs = (bool(c["cp_en"] and c["bias_en"]) and not c["hold"], bool(c["hold"]),
                      self.iup_row(code, c["bal"]), self.idn[code]) + fns + (
                      g, g[0], g[-1], len(g) - 2, self.c1, self.c2, self.ct, self.tau, self.vdd)
        return self._tabs

    def _make_band_fns(self, b):
        """next_event's functions of band b: the tuning curve (f_vco, without noise) and the
        phase integrals of one step, on local names."""
        tab, dtab = self.ftab[b], self._fdtab[b]
        sl0, sl1 = self.fslope[b]
        vt0, vt1, dvt = self.vt0, self.vt1, self.dvt
        tab0, tabn, kmax = tab[0], tab[-1], len(tab) - 2
        c1, ct, tau = self.c1, self.ct, self.tau
        gx0, gx1, gx2 = _GL_X
        gw0, gw1, gw2 = _GL_W
        exp = math.exp

        def fv(v):
            """f_vco(v) of the band now."""
            if vt0 < v < vt1:
                x = (v - vt0) / dvt
                k = int(x)
                if k > kmax:
                    k = kmax
                f = tab[k] + (x - k) * dtab[k]
            elif v <= vt0:
                f = tab0 + (v - vt0) * sl0
            else:
                f = tabn + (v - vt1) * sl1
            return f if f > 1e8 else 1e8

        # The phase integrals of one step over [0, s] (_phase: 3-point Gauss-Legendre on
        # f_vco(v2)), the three points written out, each through fv: acc starts at 0.0 there,
        # and 0.0 + w f = w f. (fv inlined at each point cost the same CPU to 1 %, 0.898 against
        # 0.893 s a 5 000-cycle mirror run, and the same records: not inlined.)
        def phase(s, q0, dd, dinf, i, df):
            """_phase, "p" coefficients (the pump on)."""
            v = (q0 + i * (gx0 * s) + c1 * (dinf + dd * exp(-(gx0 * s) / tau))) / ct
            acc = gw0 * fv(v)
            v = (q0 + i * (gx1 * s) + c1 * (dinf + dd * exp(-(gx1 * s) / tau))) / ct
            acc += gw1 * fv(v)
            v = (q0 + i * (gx2 * s) + c1 * (dinf + dd * exp(-(gx2 * s) / tau))) / ct
            acc += gw2 * fv(v)
            return (acc + df) * s

        def phase0(s, q0, dd, dinf, i, df):
            """phase() with no pump current (i = 0.0, dinf = 0.0): the terms in i and dinf
            are exact zeros, left out."""
            v = (q0 + c1 * (dd * exp(-(gx0 * s) / tau))) / ct
            acc = gw0 * fv(v)
            v = (q0 + c1 * (dd * exp(-(gx1 * s) / tau))) / ct
            acc += gw1 * fv(v)
            v = (q0 + c1 * (dd * exp(-(gx2 * s) / tau))) / ct
            acc += gw2 * fv(v)
            return (acc + df) * s

        def phase_h(s, x0, l0, l1, a0, a1, df):
            """_phase, "h" coefficients (hold)."""
            v = x0 + a0 * exp(l0 * (gx0 * s)) + a1 * exp(l1 * (gx0 * s))
            acc = gw0 * fv(v)
            v = x0 + a0 * exp(l0 * (gx1 * s)) + a1 * exp(l1 * (gx1 * s))
            acc += gw1 * fv(v)
            v = x0 + a0 * exp(l0 * (gx2 * s)) + a1 * exp(l1 * (gx2 * s))
            acc += gw2 * fv(v)
            return (acc + df) * s

        return fv, phase, phase0, phase_h

    def next_event(self, until=None):
        """Advance to the next edge seen by the logic and return it (Event). With until (s): if
        no edge comes before it, advance to until and return None (the logic may then change
        its outputs at that moment, as a control that rises between edges).

        The step is the block methods' (_timed, _pump, _coeffs, _target, _phase, _solve,
        _advance; tests/test_model_loop.py steps by them and compares every edge) written out
        on local names, with the band's functions of _make_band_fns: the same floating-point
        operations in the same order, so the same edges to the bit. Three differences, none of
        which moves a bit: with no pump current the phase integral leaves out its terms in the
        current (exact zeros, 0.0 * s); the phase integral of the step that ends on a VCO edge
        is not computed (_advance added it to a phase that is then set to the edge's); the
        hold's equilibrium is solved once (_hold_coeffs)."""
        if until is not None:
            until = float(until)
            if not until >= self.t:
                raise ValueError("until %r is before now (%r)" % (until, self.t))
        (pump_on, hold, r_up, r_dn, fv, phase, phase0, phase_h, g, g0, gn, jn, c1, c2, ct, tau,
         vdd) = self._tabs if self.ctl is self._ctl_seen else self._tables()
        exp = math.exp

        # The state (t, v2, v1, phi) is held on local names while the loop steps, and written
        # back before an event's method runs (they read it) and before returning; what only
        # those methods change (the timed events, df, up, dn, the VCO edge to come) is read
        # again after each of them.
        fresh = True
        while True:
            if fresh:
                # the next timed event (_timed)
                t_ev, kind = self.t_ref_next, "ref"
                tx = self.t_ref_fall
                if tx is not None and tx < t_ev:
                    t_ev, kind = tx, "ref_fall"
                tx = self.t_reset
                if tx is not None and tx < t_ev:
                    t_ev, kind = tx, "reset"
                tx = self.t_fb
                if tx is not None and tx < t_ev:
                    t_ev, kind = tx, "fb"
                tx = self.t_early_decide
                if tx is not None and tx < t_ev:
                    t_ev, kind = tx, "early"
                if until is not None and until < t_ev:
                    t_ev, kind = until, "until"
                # the VCO edge to come (_target)
                phi_target, vkind = self.phi_tc, "tc"
                tx = self.phi_retime
                if tx is not None and tx < phi_target:
                    phi_target, vkind = tx, "retime"
                df = self.df
                up, dn = self.up, self.dn
                pumping = pump_on and (up or dn)
                t, v2, v1, phi = self.t, self.v2, self.v1, self.phi
                fresh = False
            # the pump current (_pump)
            i = 0.0
            if pumping:
                if v2 <= g0:
                    j, x = 0, 0.0
                elif v2 >= gn:
                    j, x = jn, 1.0
                else:
                    j = bisect_left(g, v2) - 1     # the first j with g[j + 1] >= v2
                    x = (v2 - g[j]) / (g[j + 1] - g[j])
                if up:
                    i += r_up[j] + x * (r_up[j + 1] - r_up[j])
                if dn:
                    i -= r_dn[j] + x * (r_dn[j + 1] - r_dn[j])
            t_cap = t + (PUMP_STEP_S if i != 0.0 else STEP_S)
            if not t_cap < t_ev:
                t_cap = t_ev
            s_cap = t_cap - t
            if hold:
                x0, x1, l0, l1, a0, a1, b0, b1 = self._hold_coeffs(i, v2, v1)
                dphi = phase_h(s_cap, x0, l0, l1, a0, a1, df) if s_cap > 0 else 0.0
                if phi + dphi >= phi_target:
                    # the time of the edge (_solve, Newton)
                    need = phi_target - phi
                    s = s_cap * need / dphi if dphi > 0 else s_cap
                    for _ in range(8):
                        f = fv(x0 + a0 * exp(l0 * s) + a1 * exp(l1 * s)) + df
                        ds = (need - phase_h(s, x0, l0, l1, a0, a1, df)) / f
                        s += ds
                        if s > s_cap:
                            s = s_cap
                        if s < 0:
                            s = 0.0
                        if abs(ds) < 1e-17:
                            break
                    if s > 0:                  # _advance but the phase, set exact below
                        e0, e1 = exp(l0 * s), exp(l1 * s)
                        v2 = x0 + a0 * e0 + a1 * e1
                        v1 = x1 + b0 * e0 + b1 * e1
                        v2 = vdd if v2 > vdd else (0.0 if v2 < 0.0 else v2)
                        t = t + s
                    self.t, self.v2, self.v1, self.phi = t, v2, v1, phi_target   # exact phase
                    ev = self._vco_edge(vkind)
                    fresh = True
                    if ev is not None:
                        return ev
                    continue
                if s_cap > 0:                  # _advance by s_cap, its phase dphi
                    phi = phi + dphi
                    e0, e1 = exp(l0 * s_cap), exp(l1 * s_cap)
                    v2 = x0 + a0 * e0 + a1 * e1
                    v1 = x1 + b0 * e0 + b1 * e1
                    v2 = vdd if v2 > vdd else (0.0 if v2 < 0.0 else v2)
                    t = t + s_cap
            else:
                # the filter's closed form from now (_coeffs, "p")
                q0 = c1 * v1 + c2 * v2
                dinf = i * tau / c2
                dd = (v2 - v1) - dinf
                ph = phase if i != 0.0 else phase0
                dphi = ph(s_cap, q0, dd, dinf, i, df) if s_cap > 0 else 0.0
                if phi + dphi >= phi_target:
                    # the time of the edge (_solve, Newton)
                    need = phi_target - phi
                    s = s_cap * need / dphi if dphi > 0 else s_cap
                    for _ in range(8):
                        f = fv((q0 + i * s + c1 * (dinf + dd * exp(-s / tau))) / ct) + df
                        ds = (need - ph(s, q0, dd, dinf, i, df)) / f
                        s += ds
                        if s > s_cap:
                            s = s_cap
                        if s < 0:
                            s = 0.0
                        if abs(ds) < 1e-17:
                            break
                    if s > 0:                  # _advance but the phase, set exact below
                        q = q0 + i * s
                        d = dinf + dd * exp(-s / tau)
                        v2 = (q + c1 * d) / ct
                        v1 = (q - c2 * d) / ct
                        v2 = vdd if v2 > vdd else (0.0 if v2 < 0.0 else v2)
                        t = t + s
                    self.t, self.v2, self.v1, self.phi = t, v2, v1, phi_target   # exact phase
                    ev = self._vco_edge(vkind)
                    fresh = True
                    if ev is not None:
                        return ev
                    continue
                if s_cap > 0:                  # _advance by s_cap, its phase dphi
                    phi = phi + dphi
                    q = q0 + i * s_cap
                    d = dinf + dd * exp(-s_cap / tau)
                    v2 = (q + c1 * d) / ct
                    v1 = (q - c2 * d) / ct
                    v2 = vdd if v2 > vdd else (0.0 if v2 < 0.0 else v2)
                    t = t + s_cap
            if t_cap < t_ev:
                continue
            self.t, self.v2, self.v1, self.phi = t_ev, v2, v1, phi
            if kind == "until":
                return None
            ev = self._timed_event(kind)
            fresh = True
            if ev is not None:
                return ev

    def _solve(self, co, need, s_hi, dphi_hi):
        """Time s in (0, s_hi] at which the step's phase gain reaches `need` (Newton)."""
        s = s_hi * need / dphi_hi if dphi_hi > 0 else s_hi
        for _ in range(8):
            f = self.f_vco(self._v(co, s)[0]) + self.df
            ds = (need - self._phase(co, s)) / f
            s += ds
            if s > s_hi:
                s = s_hi
            if s < 0:
                s = 0.0
            if abs(ds) < 1e-17:
                break
        return s

    def _vco_edge(self, vkind):
        if vkind == "tc":
            n = self.ctl["n"]
            tc = self.phi_tc
            self.phi_tc = tc + n
            tv = 1.0 / (self.f_vco(self.v2) + self.df)
            self.phi_retime = tc + (1 if self.clk_to_div < tv else 2)
            if self.record:
                self.rec["tc"].append(self.t)
                self.rec["tc_phi"].append(tc)
            return None
        # the retiming edge: the ramp starts, fb falls, the code is taken
        self.phi_retime = None
        if self.ctl["dtc_en"]:
            d = self.dly[self.ctl["code"]]
        else:
            d = self.bypass
        self.t_fb = self.t + d + self.n_dtc.next()
        return _event("fb_fall", self.t, self.early)

    def _timed_event(self, kind):
        t = self.t
        if kind == "ref":
            self.k_ref += 1
            self.t_ref_next = self.t_ref0 + self.k_ref * self.tref + self.n_ref.next()
            self.t_ref_fall = t + self.tref / 2
            old = self.early
            self._resolve_early(t)
            # the sampler takes dn at this edge: dn high and waiting for this edge means fb led
            dn_waiting = self.dn and self.t_reset is None
            ahead = (t - self.t_dn_on) if dn_waiting else None
            if self.thr >= 0:
                self.early = dn_waiting and ahead > self.thr
            elif dn_waiting:
                self.early = True
            else:
                self.early = False
                self.t_early_decide = t - self.thr
            if self.t_reset is None:
                if not self.up:
                    self.up = True
                    self.t_up_on = t
                if self.dn:
                    self.t_reset = t + self.w_rst
            # the VCO's noise for the next reference period
            f = self.f_vco(self.v2)
            self.df = self.n_vco.next() * (f / self.f_osc)
            # R1's noise voltage for the next reference period (see self.v1)
            vn = self.n_lpf.next()
            self.v1 += vn - self.vn
            self.vn = vn
            self.last_ref = t
            if self.record:
                self.rec["ref"].append(t)
                self.rec["ref_phi"].append(self.phi)
                self.rec["ref_vctrl"].append(self.v2)
                self.rec["ref_band"].append(self.ctl["band"])
            return _event("ref", t, old)
        if kind == "ref_fall":
            self.t_ref_fall = None
            self._resolve_early(t)
            return _event("ref_fall", t, self.early)
        if kind == "fb":
            self.t_fb = None
            if self.t_early_decide is not None:      # fb within |threshold| after ref: early
                self.early = True
                self.t_early_decide = None
            if self.t_reset is None:
                if not self.dn:
                    self.dn = True
                    self.t_dn_on = t
                if self.up:
                    self.t_reset = t + self.w_rst
            self.last_fb = t
            if self.record:
                self.rec["fb"].append(t)
            return _event("fb", t, self.early)
        if kind == "reset":
            # pump noise: one charge a reference period, at the end of the reset pulse
            c = self.ctl
            if c["cp_en"] and c["bias_en"] and not c["hold"]:
                q = self.n_cp.next() * self.tref
                self.v2 += q / self.c2
                self._clamp()
            self.up = self.dn = False
            self.t_reset = None
            self.t_up_on = self.t_dn_on = None
            return None
        if kind == "early":
            self._resolve_early(t)
            return None
        raise AssertionError(kind)

    def _resolve_early(self, t):
        if self.t_early_decide is not None and t >= self.t_early_decide:
            self.early = False
            self.t_early_decide = None

    def state(self):
        """The plant's state now (dict)."""
        pe = None
        if self.last_ref is not None and self.last_fb is not None and \
                abs(self.last_ref - self.last_fb) < self.tref / 2:
            pe = self.last_ref - self.last_fb
        return {"t": self.t, "vctrl": self.v2, "v_c1": self.v1 - self.vn, "band": self.ctl["band"],
                "f_out": self.f_vco(self.v2) + self.df, "phi": self.phi,
                "phase_error_s": pe, "up": self.up, "dn": self.dn, "early": self.early,
                "vctrl_in_range": self.vt0 <= self.v2 <= self.vt1, "controls": dict(self.ctl)}


# ---------------------------------------------------------------------------------------------
# The first-order accumulator of rtl/rudi_accum.sv, for runs without the whole controller
# ---------------------------------------------------------------------------------------------

class Accumulator:
    """rudi_accum, clocked on fb: n = nint + carry, code = round(R gain / 256) (saturated).
    Mirrors the RTL's pipelining (its header: the code presented at clock j is used by edge j+1,
    n at clock j sets cycle j+2)."""

    def __init__(self, nint, frac, gain, dtc_en=1):
        for name, v, lo, hi in (("nint", nint, 12, 16), ("frac", frac, 0, 255),
                                ("gain", gain, 0, 511)):
            if not (isinstance(v, (int, np.integer)) and lo <= v <= hi):
                raise ValueError("%s = %r outside %d..%d" % (name, v, lo, hi))
        self.nint, self.frac, self.gain, self.dtc_en = int(nint), int(frac), int(gain), int(dtc_en)
        self.acc = 0
        self.carry = 0
        self.code = 0

    def clock(self):
        if not self.dtc_en:
            self.acc = self.carry = self.code = 0
            return
        s = self.acc + self.frac
        r = (self.acc * self.gain + 128) >> 8
        self.code = min(r, 255)
        self.acc = s & 0xFF
        self.carry = s >> 8

    def outputs(self):
        return {"n": self.nint + (self.carry if self.dtc_en else 0),
                "code": self.code if self.dtc_en else 0}


def run_fixed(params, band, nint, frac, gain, icp, vctrl0, cycles, seed=1, noise=True,
              t_enable=None, t_first_ref=None, dtc_en=1, ref_start=None, bal=None):
    """Run the plant closed (cp_en = 1 from t_enable, default from the start) with the
    accumulator at a fixed N.f; return the Plant (record=True) after `cycles` reference edges.
    cp_en rises at t_enable itself (the plant is stopped there, between edges if need be);
    t_enable = math.inf keeps the loop open. ref_start: the reference's start (Plant).
    bal: the balance word's changes, (t_s, code) pairs, each applied at its time as cp_en's
    rise is (None: bal stays at the Plant's bal_mid)."""
    plant = Plant(params, seed=seed, noise=noise, t_first_ref=t_first_ref, vctrl0=vctrl0,
                  record=True, ref_start=ref_start)
    acc = Accumulator(nint, frac, gain, dtc_en)
    if t_enable is not None and math.isnan(t_enable):
        raise ValueError("t_enable is NaN")
    pending = t_enable is not None and t_enable > 0
    ctl = dict(band=band, icp=icp, dtc_en=dtc_en, hold=0, bias_en=1,
               cp_en=0 if pending else 1, **acc.outputs())
    plant.apply(ctl)
    if pending and not math.isfinite(t_enable):
        pending = False
    # the timed changes still to come, earliest first: cp_en's rise, bal's changes
    timed = [(float(t_enable), "cp_en", 1)] if pending else []
    for tb, code in (bal or []):
        if not (math.isfinite(tb) and isinstance(code, (int, np.integer))):
            raise ValueError("bal change (%r, %r)" % (tb, code))
        timed.append((float(tb), "bal", int(code)))
    timed.sort(key=lambda x: x[0])
    while timed and timed[0][0] <= 0:           # at the start
        ctl[timed[0][1]] = timed[0][2]
        timed.pop(0)
        plant.apply(ctl)
    n_ref = 0
    while n_ref < cycles:
        ev = plant.next_event(until=timed[0][0] if timed else None)
        if ev is None:                      # a timed change reached between edges
            ctl[timed[0][1]] = timed[0][2]
            timed.pop(0)
            plant.apply(ctl)
            continue
        if ev.kind == "fb":
            acc.clock()
            ctl.update(acc.outputs())
            plant.apply(ctl)
        elif ev.kind == "ref":
            n_ref += 1
        while timed and plant.t >= timed[0][0]:     # an edge exactly at a change's time
            ctl[timed[0][1]] = timed[0][2]
            timed.pop(0)
            plant.apply(ctl)
    return plant
