# CI failed on a fresh machine

## Symptom

`.ci/run` on a clean clone ended in pytest with exit status 2 on a machine whose Python had never seen the project. The same run passed on the development machine.

## Cause

The linearity record draws its plot with matplotlib, and its test draws the plot too, but requirements.txt listed only numpy, scipy, pytest and klayout. The development machine had matplotlib installed by hand, so nothing showed the gap.

## Fix

requirements.txt lists every package that the project's Python imports (numpy, scipy, pytest, klayout, matplotlib). CI is run once from a fresh virtual environment (`python3 -m venv`, its bin first on PATH) with an empty HOME before a change lands.
