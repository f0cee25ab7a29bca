import sys

import numpy as np

STEP = 31e-6
RELEASE = 40e-6


def dips(time, vout):
    window = (time >= STEP) & (time <= STEP + 2e-6)
    t, v = time[window], vout[window]
    minima = [i for i in range(1, len(v) - 1) if v[i] <= v[i - 1] and v[i] < v[i + 1] and v[i] < 1.19]
    kept = []
    for i in minima:
        # minima count apart only when VOUT rose at least 5 mV between them
        if kept and v[kept[-1]:i + 1].max() - max(v[kept[-1]], v[i]) < 5e-3:
            if v[i] < v[kept[-1]]:
                kept[-1] = i
            continue
        kept.append(i)
    for n, i in enumerate(kept):
        line = f"dip {n + 1}: {v[i]:.4f} V at {(t[i] - STEP) * 1e9:.0f} ns"
        if n + 1 < len(kept):
            j = i + int(np.argmax(v[i:kept[n + 1] + 1]))
            line += f", rebound to {v[j]:.4f} V at {(t[j] - STEP) * 1e9:.0f} ns"
        print(line)


def release(time, vout, nodes):
    after = time >= RELEASE
    peak = int(np.argmax(np.where(after, vout, -1)))
    falling = (time >= time[peak]) & (vout > 1.2)
    print(f"VOUT peak after the release: {vout[peak]:.4f} V at {(time[peak] - RELEASE) * 1e9:.0f} ns")
    level = np.interp(STEP - 0.01e-6, time, vout)
    outside = np.where(after & (np.abs(vout - level) > 6e-3))[0]
    if outside[-1] == len(time) - 1:
        print(f"not back within 6 mV of {level:.4f} V by the end, VOUT {vout[-1]:.4f} V")
    else:
        print(f"back within 6 mV of {level:.4f} V: {(time[outside[-1]] - RELEASE) * 1e6:.2f} us after the release")
    for name, wave in nodes.items():
        rest = np.interp(RELEASE - 0.1e-6, time, wave)
        print(f"{name} at rest {rest:.4f} V, while VOUT falls from its peak to 1.2 V: {wave[falling].min():.4f} to {wave[falling].max():.4f} V")


def main():
    data = np.loadtxt(sys.argv[1])
    names = sys.argv[2].split(",")
    time = data[:, 0]
    waves = dict(zip(names, data[:, 1::2].T))
    dips(time, waves["vout"])
    release(time, waves["vout"], {n: w for n, w in waves.items() if n not in ("vout", "gate")})
    if "ux" in waves:
        step = (time >= STEP) & (time <= STEP + 0.2e-6)
        rest = np.interp(STEP - 0.1e-6, time, waves["ux"])
        print(f"ux during the step: lowest {waves['ux'][step].min():.4f} V against {rest:.4f} V at rest")


main()
