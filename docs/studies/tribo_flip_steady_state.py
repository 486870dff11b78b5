"""Steady-state flip efficiencies and harvested power of the triboelectric case.

We step the charge on the transducer through whole cycles with ideal switches and an ideal
clamp at +-V_REC (no diode drop), flip at every zero crossing of the source current with the
N-stage sequence, and keep the flying-capacitor voltages from one flip to the next. Once the
cycle has settled we read both flip efficiencies and the harvested power at each V_REC and
compare the maximum with equation 3 of the charge-boosting rectifier paper fed with constant
efficiencies. Voltages are in units of the paper's V_OC (Q_SC = C_T,min V_OC, twice the Voc of
our case files), and power in units of f C_T,min V_OC^2.
"""

import numpy as np

STAGES = 4
C_FLY = 180e-12
C_T_MIN = 30e-12
BETA = 7.7
V_OC = 1.0

STEPS_PER_HALF = 100
CYCLES = 200
TOLERANCE = 1e-9

GRID = np.round(np.arange(0.05, 4.0 + 1e-9, 0.001), 6)
TABLE_POINTS = np.round(np.arange(0.1, 4.0 + 1e-9, 0.1), 6)


def flip(magnitude, c_t, fly):
    for k in range(len(fly)):
        magnitude = (c_t * magnitude + C_FLY * fly[k]) / (c_t + C_FLY)
        fly[k] = magnitude
    magnitude = np.zeros_like(magnitude)
    for k in reversed(range(len(fly))):
        magnitude = (c_t * magnitude + C_FLY * fly[k]) / (c_t + C_FLY)
        fly[k] = magnitude
    return magnitude


def simulate(v_rec, c_t_min=C_T_MIN, beta=BETA, stages=STAGES):
    """Return the settled cycle at every V_REC of the array v_rec."""
    v_rec = np.asarray(v_rec, dtype=float)
    c_t_max = beta * c_t_min
    q_sc = c_t_min * V_OC

    # C_T and source charge at the step ends
    theta = np.linspace(0.0, 2.0 * np.pi, 2 * STEPS_PER_HALF + 1)
    c_t = c_t_min + (c_t_max - c_t_min) * (1.0 + np.cos(theta)) / 2.0
    source = q_sc / 2.0 * (1.0 - np.cos(theta))
    d_source = np.diff(source)
    c_t = c_t[1:]

    fly = np.zeros((stages, v_rec.size))
    charge = np.zeros_like(v_rec)
    previous = None
    wrong_side = 0

    for cycle in range(CYCLES):
        # flip from negative to positive V_PT at C_T,max
        before_n = -charge / c_t_max
        after_n = flip(before_n, c_t_max, fly)
        charge = c_t_max * after_n
        harvested = np.zeros_like(v_rec)

        for step in range(2 * STEPS_PER_HALF):
            charge = charge + d_source[step]
            limit = c_t[step] * v_rec

            # rectifier into V_REC
            high = charge > limit
            low = charge < -limit
            harvested += np.where(high, charge - limit, 0.0) + np.where(low, -limit - charge, 0.0)
            charge = np.clip(charge, -limit, limit)

            # The held terminal and its bridge diode stop V_PT at zero on the wrong side.
            # With ideal flips this never acts, and we count it to show that.
            if step < STEPS_PER_HALF:
                wrong = charge < 0.0
            else:
                wrong = charge > 0.0
            wrong_side += int(np.count_nonzero(wrong))
            charge = np.where(wrong, 0.0, charge)

            # flip from positive to negative V_PT at C_T,min
            if step == STEPS_PER_HALF - 1:
                before_p = charge / c_t_min
                after_p = flip(before_p, c_t_min, fly)
                charge = -c_t_min * after_p

        state = np.vstack([fly, harvested[None, :] / q_sc])
        if previous is not None:
            change = np.max(np.abs(state - previous))
        previous = state

    if change > TOLERANCE:
        raise RuntimeError(f"cycle not settled after {CYCLES} cycles, last change {change:.2e}")

    with np.errstate(divide="ignore", invalid="ignore"):
        eta_p = np.where(before_p > 0, after_p / before_p, np.nan)
        eta_n = np.where(before_n > 0, after_n / before_n, np.nan)
    power = harvested * v_rec / (c_t_min * V_OC**2)
    return {
        "eta_p": eta_p,
        "eta_n": eta_n,
        "power": power,
        "harvested": harvested,
        "fly": fly,
        "wrong_side": wrong_side,
        "change": change,
    }


def model_power(v_rec, eta_p, eta_n):
    v_rec = np.asarray(v_rec, dtype=float)
    return v_rec * ((eta_p * eta_n - 1.0) * v_rec + (eta_n + 1.0) * V_OC) / V_OC**2


def model_maximum(eta_p, eta_n):
    bound = V_OC / (BETA - 1.0)
    v_best = max((eta_n + 1.0) * V_OC / (2.0 * (1.0 - eta_p * eta_n)), bound)
    return v_best, float(model_power(v_best, eta_p, eta_n))


def check_fixed_capacitance():
    """With C_T fixed both flips start at V_REC and must match eta_F = N Ck / (Cp + (N + 1) Ck)."""
    v_rec = np.array([1.0])
    for c_p in (180e-12, 30e-12):
        run = simulate(v_rec, c_t_min=c_p, beta=1.0)
        expected = STAGES * C_FLY / (c_p + (STAGES + 1) * C_FLY)
        assert abs(run["eta_p"][0] - expected) < 1e-9, (c_p, run["eta_p"][0], expected)
        assert abs(run["eta_n"][0] - expected) < 1e-9, (c_p, run["eta_n"][0], expected)

        # each half period delivers Q_SC - Cp V_REC (1 - eta_F)
        per_half = c_p * V_OC - c_p * v_rec[0] * (1.0 - expected)
        assert abs(run["harvested"][0] - 2.0 * per_half) < 1e-9 * c_p * V_OC
        print(f"check Cp = {c_p * 1e12:.0f} pF: eta_p = {run['eta_p'][0]:.6f}, "
              f"eta_n = {run['eta_n'][0]:.6f}, formula = {expected:.6f}")


def main():
    check_fixed_capacitance()

    run = simulate(GRID)
    bound = V_OC / (BETA - 1.0)
    valid = GRID > bound
    assert run["wrong_side"] == 0

    # inside the validity region the cycle is equation 3 with its own efficiencies
    same = model_power(GRID[valid], run["eta_p"][valid], run["eta_n"][valid])
    assert np.allclose(same, run["power"][valid], rtol=1e-9, atol=1e-12)

    print(f"\nN = {STAGES}, Ck = {C_FLY * 1e12:.0f} pF, C_T = {C_T_MIN * 1e12:.0f} to "
          f"{BETA * C_T_MIN * 1e12:.0f} pF, {CYCLES} cycles, {STEPS_PER_HALF} steps per half "
          f"period, last change {run['change']:.1e}")
    print(f"validity bound V_OC / (beta - 1) = {bound:.4f} V_OC\n")
    print("V_REC/V_OC  eta_F,P  eta_F,N  P/(f C_T,min V_OC^2)")
    for point in TABLE_POINTS:
        i = int(np.argmin(np.abs(GRID - point)))
        print(f"{GRID[i]:10.2f}  {run['eta_p'][i]:7.4f}  {run['eta_n'][i]:7.4f}  {run['power'][i]:8.4f}")

    best = int(np.argmax(np.where(valid, run["power"], -np.inf)))
    v_true, p_true = GRID[best], run["power"][best]
    eta_p, eta_n = run["eta_p"][best], run["eta_n"][best]

    print("\nmaximum                         V_REC/V_OC  P/(f C_T,min V_OC^2)  P at that V_REC (simulated)")
    print(f"simulated                       {v_true:10.3f}  {p_true:20.4f}  {p_true:10.4f}")
    for name, pair in (
        (f"model, eta pair {eta_p:.3f} / {eta_n:.3f}", (eta_p, eta_n)),
        ("model, eta pair 0.667 / 0.667", (2.0 / 3.0, 2.0 / 3.0)),
    ):
        v_model, p_model = model_maximum(*pair)
        p_there = float(np.interp(v_model, GRID, run["power"]))
        print(f"{name:30s}  {v_model:10.3f}  {p_model:20.4f}  {p_there:10.4f}")
        print(f"{'':30s}  {100 * (v_model / v_true - 1):+9.1f}%  {100 * (p_model / p_true - 1):+19.1f}%"
              f"  {100 * (p_there / p_true - 1):+9.1f}%")


if __name__ == "__main__":
    main()
