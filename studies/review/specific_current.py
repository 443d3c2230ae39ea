#!/usr/bin/env python3
import sys
import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TARGET = 1.0 / (0.5 + np.sqrt(1.25))

path, device, width = sys.argv[1], sys.argv[2], float(sys.argv[3])
celsius = float(sys.argv[4])
lengths = [float(value) for value in sys.argv[5:]]
thermal_voltage = BOLTZMANN * (celsius + 273.15) / CHARGE

data = np.loadtxt(path, skiprows=1)
vgs = data[:, 0]

for index, length in enumerate(lengths):
    current = np.abs(data[:, 1 + 2 * index])
    gm = np.abs(data[:, 2 + 2 * index])
    ratio = gm / current

    # skip the leakage floor near VGS = 0
    valid = current >= 100 * current[0]
    peak = np.argmax(np.where(valid, ratio, 0))
    slope = 1.0 / (thermal_voltage * ratio[peak])
    normalized = ratio * slope * thermal_voltage

    above = np.nonzero(normalized[peak:] <= TARGET)[0]
    if above.size == 0:
        print(f"{device}_l{length:g}u = no crossing")
        continue
    cross = peak + above[0]
    fraction = (normalized[cross - 1] - TARGET) / (normalized[cross - 1] - normalized[cross])
    log_current = np.log(current[cross - 1]) + fraction * np.log(current[cross] / current[cross - 1])
    crossing_current = np.exp(log_current)
    crossing_vgs = vgs[cross - 1] + fraction * (vgs[cross] - vgs[cross - 1])
    specific = crossing_current * length / width

    print(f"{device}_l{length:g}u_n = {slope:.4f}")
    print(f"{device}_l{length:g}u_vgs_at_peak = {vgs[peak]:.4f}")
    print(f"{device}_l{length:g}u_vgs_ic1 = {crossing_vgs:.4f}")
    print(f"{device}_l{length:g}u_i0_nA = {specific * 1e9:.1f}")
