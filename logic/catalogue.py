# Logic bench cases

CASES = []

# Lock from reset
for corner in ("tt", "ss", "ff"):
    for mhz in (400, 500, 600):
        CASES.append((f"lock_{mhz}_{corner}", "lock", {"corner": corner, "mhz": mhz}))

CASES += [
    ("fixed_band0_600_ss", "fixed_band", {"corner": "ss", "mhz": 600, "band": 0}),
    ("range_low", "range", {"corner": "tt", "side": "low"}),
    ("range_high", "range", {"corner": "tt", "side": "high"}),
    ("range_trial_ss", "range_trial", {"corner": "ss", "ratio": 1.05}),
    ("slow_preset", "slow_preset", {"corner": "ss", "mhz": 500, "tau_factor": 5.0}),
    ("rail_low", "rail", {"corner": "tt", "mhz": 500, "rail": "low"}),
    ("rail_high", "rail", {"corner": "tt", "mhz": 500, "rail": "high"}),
    ("duty_47", "receiver_duty", {"corner": "tt", "mhz": 500, "duty": 0.47}),
    ("duty_53", "receiver_duty", {"corner": "tt", "mhz": 500, "duty": 0.53}),
    ("flop_offset_ss", "flop_offset", {"corner": "ss", "offset_ps": 90}),
    ("duty_trim_ss", "duty_trim", {"corner": "ss", "mhz": 500, "offsets": (-1.8, -0.6, 0.7, 1.9)}),
    ("flag_chatter", "chatter", {"corner": "tt", "mhz": 500, "high": 3, "low": 2}),
    ("slow_gain_500_tt", "slow_gain", {"corner": "tt", "mhz": 500, "gain": 0.015}),
    ("moving_500_tt", "moving", {"corner": "tt", "mhz": 500, "swing": 0.05, "sweep_edges": 64, "sweeps": 8}),
    ("outside_window_600_ss", "outside_window", {"corner": "ss", "mhz": 600, "beyond_ps": 60}),
]

# Delay drift of 2.5% after lock: both ways at tt, and at ss and ff only toward the other corners
for mhz in (400, 500, 600):
    for corner, side, change in (("tt", "up", 0.025), ("tt", "down", -0.025),
                                 ("ff", "up", 0.025), ("ss", "down", -0.025)):
        CASES.append((f"drift_{side}_{mhz}_{corner}", "drift", {"corner": corner, "mhz": mhz, "change": change}))

NAMES = [name for name, _, _ in CASES]
