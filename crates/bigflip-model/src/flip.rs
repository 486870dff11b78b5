use crate::{positive, stage_count, ModelError, Result};

/// Largest count of flips the steady-state iterations may take.
pub(crate) const MAX_FLIPS: u32 = 1_000_000;
/// Largest change of any flying-capacitor voltage over one cycle, relative to the flipped
/// voltage, at which the charge sharing counts as settled.
pub(crate) const SETTLED: f64 = 1e-13;

/// eta_F = N Ck / (Cp + (N + 1) Ck): the flip efficiency of N flying capacitors of Ck on a
/// transducer of Cp, from the SSHC optimization paper (section II-B, equation 15).
pub fn flip_efficiency(stages: u32, ck: f64, cp: f64) -> Result<f64> {
    let n = stage_count(stages)?;
    let ck = positive("flying capacitance", ck)?;
    let cp = positive("transducer capacitance", cp)?;
    Ok(n * ck / (cp + (n + 1.0) * ck))
}

/// One flip by charge sharing. The transducer at |V_PT| = `before` shares with each flying
/// capacitor in turn, is emptied by the short, and takes the charge back from the capacitors in
/// reverse order into its other terminal. `fly` holds the top-plate voltages and is updated.
/// Returns |V_PT| after the flip.
pub fn share_charge(before: f64, transducer: f64, ck: f64, fly: &mut [f64]) -> f64 {
    let mut magnitude = before;
    for top in fly.iter_mut() {
        magnitude = (transducer * magnitude + ck * *top) / (transducer + ck);
        *top = magnitude;
    }

    magnitude = 0.0;
    for top in fly.iter_mut().rev() {
        magnitude = (transducer * magnitude + ck * *top) / (transducer + ck);
        *top = magnitude;
    }
    magnitude
}

/// Repeats `cycle` on the flying capacitors, from empty, until no top-plate voltage changes by
/// more than SETTLED times `scale` over one cycle.
pub(crate) fn settle(stages: usize, scale: f64, mut cycle: impl FnMut(&mut [f64])) -> Result<Vec<f64>> {
    let mut fly = vec![0.0; stages];
    let mut previous = fly.clone();
    let mut change = f64::INFINITY;
    for _ in 0..MAX_FLIPS {
        cycle(&mut fly);
        change = fly.iter().zip(&previous).map(|(a, b)| (a - b).abs()).fold(0.0, f64::max);
        if change <= SETTLED * scale {
            return Ok(fly);
        }
        previous.copy_from_slice(&fly);
    }
    Err(ModelError::NotSettled { flips: MAX_FLIPS, change })
}

/// Top-plate voltages after the sequence in steady state, as fractions of |V_PT| before the
/// flip, for a transducer of fixed capacitance flipped from the same voltage each time. The
/// mirror flip leaves the same voltages, so these are the bench's initial conditions.
pub fn steady_state_fractions(stages: u32, ck: f64, cp: f64) -> Result<Vec<f64>> {
    stage_count(stages)?;
    let ck = positive("flying capacitance", ck)?;
    let cp = positive("transducer capacitance", cp)?;
    settle(stages as usize, 1.0, |fly| {
        share_charge(1.0, cp, ck, fly);
    })
}
