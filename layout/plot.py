#!/usr/bin/env python3
"""Plots a drawn cell from its GDS: python3 layout/plot.py CELL.gds OUT.png.

Diffusion, poly, met1, met2, met3 and the MIM's capm, at 100 dpi, for the
datasheet (kept under 100 kB)."""
import sys

import gdstk
import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt                       # noqa: E402
from matplotlib.collections import PolyCollection    # noqa: E402

# (layer, datatype): colour, opacity, name; drawn bottom to top
LAYERS = [((64, 20), '#d8d8a0', 0.5, 'nwell'),
          ((65, 20), '#3c9a3c', 0.8, 'diff'),
          ((65, 44), '#7a5a2a', 0.8, 'tap'),
          ((66, 20), '#c0392b', 0.8, 'poly'),
          ((68, 20), '#2e6fd0', 0.35, 'met1'),
          ((69, 20), '#a040c0', 0.35, 'met2'),
          ((70, 20), '#20a0a0', 0.35, 'met3'),
          ((89, 44), '#505050', 0.5, 'capm')]


def main(gds, png):
    cell = gdstk.read_gds(gds).top_level()[0]
    polys = cell.get_polygons()
    (x0, y0), (x1, y1) = cell.bounding_box()
    h = 6.0
    fig, ax = plt.subplots(figsize=(h * (x1 - x0) / (y1 - y0) + 0.4, h), dpi=100)
    for key, colour, alpha, name in LAYERS:
        pts = [p.points for p in polys if (p.layer, p.datatype) == key]
        ax.add_collection(PolyCollection(pts, facecolors=colour, edgecolors='none',
                                         alpha=alpha, label=name))
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect('equal')
    ax.set_xlabel('um')
    ax.set_title('%s, %.0f x %.0f um' % (cell.name, x1 - x0, y1 - y0), fontsize=9)
    ax.tick_params(labelsize=7)
    ax.legend(loc='upper left', bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    fig.savefig(png, dpi=100, bbox_inches='tight')


if __name__ == '__main__':
    main(sys.argv[1], sys.argv[2])
