"""The pixel's equations: section II-A of the 128x128 temporal contrast vision sensor paper, and the
small-signal models that the sizing evaluates with simulated operating points."""

import cmath
import math

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K


def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# THRESHOLDS, equations (3) and (4)
def theta_paper(kappa_fb, kappa_sf, kappa_p, kappa_n, threshold_v, gain, ut, on=True):
    """Equations (3) and (4) as printed: threshold_v is don - diff (ON) or doff - diff (OFF)."""
    term = kappa_n * threshold_v + (ut if on else -ut) * math.log(2)
    return kappa_fb / (kappa_sf * kappa_p * ut * gain) * term


def theta_from_ratio(kappa_fb, follower_gain, kappa_p, gain, current_ratio):
    """The same threshold in this pixel, where each comparator's nFET carries a set current:
    Vdiff must move by U_T/kappa_p * ln(ratio) for the pFET's current to meet it, and a unit of
    ln I moves Vdiff by gain * follower_gain * U_T / kappa_fb."""
    if current_ratio <= 1:
        raise ValueError(f"a current ratio of {current_ratio} gives no threshold")
    return kappa_fb * math.log(current_ratio) / (follower_gain * kappa_p * gain)


def ratio_for_theta(theta, kappa_fb, follower_gain, kappa_p, gain):
    return math.exp(theta * follower_gain * kappa_p * gain / kappa_fb)


def closed_loop_gain(units: int, a_ol: float, input_units: float, feedback_units: float = 1.0) -> float:
    """C1 of units over C2 of feedback_units (one unit and the wiring beside it), with the amplifier's input
    parasitic in units as well."""
    return units / feedback_units / (1 + (units + feedback_units + input_units) / (feedback_units * a_ol))


def event_rate(tcon: float, theta: float) -> float:
    """Equation (5): events per second for a temporal contrast TCON in ln units per second."""
    return tcon / theta


# SECOND-ORDER PHOTORECEPTOR, the model circuit of Fig. 9(a) with a capacitor from Vp to PD
class Loop:
    """Nodes PD and Vp. At PD the photodiode and Mn's gate (c_pd), fed by Mfb (g_mfb from its gate,
    g_sfb from its source); at Vp the amplifier output (c_p, g_out), driven by Mn (g_mn); c_f joins them."""

    def __init__(self, c_pd, c_p, c_f, g_mfb, g_sfb, g_mn, g_out):
        cap = [[c_pd + c_f, -c_f], [-c_f, c_p + c_f]]
        det = cap[0][0] * cap[1][1] - cap[0][1] * cap[1][0]
        inverse = [[cap[1][1] / det, -cap[0][1] / det], [-cap[1][0] / det, cap[0][0] / det]]
        conductance = [[g_sfb, -g_mfb], [g_mn, g_out]]
        self.a = [[-sum(inverse[i][k] * conductance[k][j] for k in range(2)) for j in range(2)] for i in range(2)]
        self.b = [inverse[i][0] * -1.0 for i in range(2)]  # a photocurrent rise pulls PD down
        trace = self.a[0][0] + self.a[1][1]
        determinant = self.a[0][0] * self.a[1][1] - self.a[0][1] * self.a[1][0]
        root = cmath.sqrt(trace * trace / 4 - determinant)
        self.poles = (trace / 2 + root, trace / 2 - root)
        if abs(self.poles[0] - self.poles[1]) < 1e-9 * abs(self.poles[0]):
            self.poles = (self.poles[0] * (1 + 1e-6), self.poles[1] * (1 - 1e-6))

    def vp(self, t: float) -> float:
        """Vp after a unit step of photocurrent, from the matrix exponential of the 2-node system."""
        l1, l2 = self.poles
        e1, e2 = cmath.exp(l1 * t), cmath.exp(l2 * t)
        c0 = (l1 * e2 - l2 * e1) / (l1 - l2)
        c1 = (e1 - e2) / (l1 - l2)
        # v(t) = A^-1 (e^{At} - I) B with e^{At} = c0 I + c1 A, so v = (c0 - 1) A^-1 B + c1 B
        det = self.a[0][0] * self.a[1][1] - self.a[0][1] * self.a[1][0]
        a_inv_b1 = (-self.a[1][0] * self.b[0] + self.a[0][0] * self.b[1]) / det
        return ((c0 - 1) * a_inv_b1 + c1 * self.b[1]).real

    def final(self) -> float:
        det = self.a[0][0] * self.a[1][1] - self.a[0][1] * self.a[1][0]
        return -((-self.a[1][0] * self.b[0] + self.a[0][0] * self.b[1]) / det).real

    def span(self) -> float:
        return 12 / min(abs(p.real) for p in self.poles)

    def overshoot(self, points: int = 4000) -> float:
        final = self.final()
        peak = max(self.vp(self.span() * i / points) for i in range(points + 1))
        return max(0.0, (peak - final) / final)

    def time_to(self, fraction: float, points: int = 4000) -> float:
        final = self.final()
        for i in range(points + 1):
            t = self.span() * i / points
            if self.vp(t) >= fraction * final:
                return t
        raise ValueError(f"the step never reaches {fraction:.2f} of its final value")


class Network:
    """A linear network C dv/dt = -G v + b u with a unit step u, solved exactly from its poles
    (Sylvester's formula), for loops with more poles than the two of Fig. 9(a), such as the cascode
    node of the photoreceptor's amplifier."""

    def __init__(self, cap, conductance, source, output: int, points: int = 4000):
        n = len(cap)
        columns = [_solve(cap, [conductance[i][j] for i in range(n)]) for j in range(n)]
        a = [[-columns[j][i] for j in range(n)] for i in range(n)]
        b = _solve(cap, source)
        self.output, self.points = output, points
        self.poles = _roots(_characteristic(a))
        if any(abs(p - q) < 1e-9 * max(abs(p), abs(q)) for i, p in enumerate(self.poles) for q in self.poles[i + 1:]):
            raise ValueError("the small-signal network has repeated poles")
        if any(p.real >= 0 for p in self.poles):
            raise ValueError(f"the small-signal network is unstable: poles {self.poles}")
        # the output row of each projector P_i = prod_{j != i} (A - l_j)/(l_i - l_j), applied to b
        self.weights = []
        for i, pole in enumerate(self.poles):
            vector = [complex(x) for x in b]
            for j, other in enumerate(self.poles):
                if j != i:
                    vector = [(sum(a[r][k] * vector[k] for k in range(n)) - other * vector[r]) / (pole - other)
                              for r in range(n)]
            self.weights.append(vector[output])
        self.span = 12 / min(abs(p.real) for p in self.poles)

    def value(self, t: float) -> float:
        return sum(w * (cmath.exp(p * t) - 1) / p for p, w in zip(self.poles, self.weights)).real

    def final(self) -> float:
        return sum(-w / p for p, w in zip(self.poles, self.weights)).real

    def trace(self) -> list[float]:
        return [self.value(self.span * i / self.points) for i in range(self.points + 1)]

    def overshoot(self) -> float:
        final = self.final()
        return max(0.0, max(v / final for v in self.trace()) - 1)

    def time_to(self, fraction: float) -> float:
        final = self.final()
        for i in range(self.points + 1):
            t = self.span * i / self.points
            if self.value(t) / final >= fraction:
                return t
        raise ValueError(f"the step never reaches {fraction:.2f} of its final value")


def _characteristic(a) -> list[complex]:
    """Coefficients of det(s I - A) for a 3 by 3 matrix, highest power first."""
    trace = a[0][0] + a[1][1] + a[2][2]
    minors = (a[0][0] * a[1][1] - a[0][1] * a[1][0] + a[0][0] * a[2][2] - a[0][2] * a[2][0]
              + a[1][1] * a[2][2] - a[1][2] * a[2][1])
    det = (a[0][0] * (a[1][1] * a[2][2] - a[1][2] * a[2][1]) - a[0][1] * (a[1][0] * a[2][2] - a[1][2] * a[2][0])
           + a[0][2] * (a[1][0] * a[2][1] - a[1][1] * a[2][0]))
    return [1.0, -trace, minors, -det]


def _roots(coefficients) -> list[complex]:
    """Roots of a monic polynomial by Durand-Kerner iteration, scaled to order one first."""
    degree = len(coefficients) - 1
    scale = max(abs(c) ** (1 / k) for k, c in enumerate(coefficients) if k and c)
    c = [coefficient / scale ** k for k, coefficient in enumerate(coefficients)]
    roots = [complex(0.4, 0.9) ** k for k in range(degree)]
    for _ in range(500):
        updated = []
        for i, root in enumerate(roots):
            value = sum(c[k] * root ** (degree - k) for k in range(degree + 1))
            denominator = 1
            for j, other in enumerate(roots):
                if j != i:
                    denominator *= root - other
            updated.append(root - value / denominator)
        converged = max(abs(x - y) for x, y in zip(updated, roots)) < 1e-14
        roots = updated
        if converged:
            break
    else:
        raise ValueError("the characteristic polynomial did not converge")
    return [root * scale for root in roots]


def _solve(matrix, vector):
    """Gaussian elimination with partial pivoting, for the few nodes of a small-signal model."""
    n = len(vector)
    a = [list(row) + [vector[i]] for i, row in enumerate(matrix)]
    for column in range(n):
        pivot = max(range(column, n), key=lambda r: abs(a[r][column]))
        if a[pivot][column] == 0:
            raise ValueError("the small-signal network is singular")
        a[column], a[pivot] = a[pivot], a[column]
        for row in range(column + 1, n):
            factor = a[row][column] / a[column][column]
            for k in range(column, n + 1):
                a[row][k] -= factor * a[column][k]
    x = [0.0] * n
    for row in range(n - 1, -1, -1):
        x[row] = (a[row][n] - sum(a[row][k] * x[k] for k in range(row + 1, n))) / a[row][row]
    return x


def photoreceptor(c_pd, c_x, c_p, c_f, g_mfb, g_sfb, g_mn, g_dsn, g_cas, g_dscas, g_dspr) -> Network:
    """Nodes PD, the cascode node X and Vp. g_cas is the cascode's source conductance gm + gmbs + gds."""
    cap = [[c_pd + c_f, 0, -c_f], [0, c_x, 0], [-c_f, 0, c_p + c_f]]
    conductance = [[g_sfb, 0, -g_mfb],
                   [g_mn, g_cas + g_dsn, -g_dscas],
                   [0, -g_cas, g_dscas + g_dspr]]
    return Network(cap, conductance, [-1.0, 0.0, 0.0], output=2)


def overshoot_from_damping(zeta: float) -> float:
    if zeta >= 1:
        return 0.0
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


# LATENCY OF THE LATER STAGES
def first_order_time(tau: float, fraction: float) -> float:
    return -tau * math.log(1 - fraction)


def cascade(vp, follower: dict, fraction: float, excess, charge: float, span: float,
            points: int = 4000) -> dict[str, float]:
    """Latency by stage, with the follower, C1, C2 and the differencing amplifier as one network.

    vp(t) is the photoreceptor's step response normalised to 1. The network has the nodes vsf, vin and vdiff:
    the follower drives vsf through g_sf against c_sf, C1 joins vsf to the floating vin, which also has c_in,
    C2 joins vin to vdiff, and the amplifier drives vdiff with gm from vin against c_load. excess(x) is the
    current that charges the comparator's output once vdiff has moved x of its final change, C1/C2 times the
    follower's. Each stage's figure is the time from the previous node's arrival at `fraction` to its own; the
    comparator's is the time for excess() to carry `charge` after vdiff's arrival. Backward Euler steps keep
    the floating node stable."""
    f = follower
    cap = [[f["c_sf"] + f["c1"], -f["c1"], 0.0],
           [-f["c1"], f["c1"] + f["c2"] + f["c_in"], -f["c2"]],
           [0.0, -f["c2"], f["c_load"] + f["c2"]]]
    conductance = [[f["g_sf"], 0.0, 0.0], [0.0, 0.0, 0.0], [0.0, f["gm"], 0.0]]
    slowest = (f["c_sf"] + f["c1"]) / f["g_sf"] + (f["c_load"] + f["c2"]) * (f["c1"] + f["c2"] + f["c_in"]) / (f["c2"] * f["gm"])
    step = min(span, slowest) / points
    limit = min(span + 50 * slowest, 200 * points * step)
    system = [[cap[r][c] / step + conductance[r][c] for c in range(3)] for r in range(3)]
    inverse = [_solve(system, [1.0 if r == c else 0.0 for r in range(3)]) for c in range(3)]
    gain = f["c1"] / f["c2"]

    t, carried = 0.0, 0.0
    nodes = [0.0, 0.0, 0.0]
    arrivals: dict[str, float] = {}
    while t < limit:
        t += step
        photo = vp(t)
        drive = [sum(cap[r][c] * nodes[c] for c in range(3)) / step for r in range(3)]
        drive[0] += f["g_sf"] * photo
        nodes = [sum(inverse[c][r] * drive[c] for c in range(3)) for r in range(3)]
        moved = -nodes[2] / gain
        for name, value in (("photoreceptor", photo), ("follower", nodes[0]), ("differencing", moved)):
            if name not in arrivals and value >= fraction:
                arrivals[name] = t
        if "differencing" in arrivals:
            carried += step * excess(moved)
            if carried >= charge:
                arrivals["comparator"] = t
                break
    if "comparator" not in arrivals:
        raise ValueError(f"the comparator does not switch within {limit:.3g} s")
    stages, previous = {}, 0.0
    for name in ("photoreceptor", "follower", "differencing", "comparator"):
        stages[name] = arrivals[name] - previous
        previous = arrivals[name]
    return stages


def worst(values: dict, high_is_bad: bool = True):
    """(key, value) of the worst entry, the first key in sorted order on a tie."""
    if not values:
        raise ValueError("no values to pick a worst from")
    key = max(sorted(values), key=lambda k: values[k] if high_is_bad else -values[k])
    return key, values[key]
