"""DCO frequency from the band table, the fine code and the drift."""

import numpy as np

from .params import MATCH, ParameterError

FINE_POINTS = np.array([0.0, 128.0, 255.0])


BAND_COUNT = 128


class DCO:
    def __init__(self, params, band_count=BAND_COUNT):
        self.params = params
        p = params
        self.band_count = band_count
        every = np.arange(self.band_count)
        if p.bands.max() >= band_count:
            raise ParameterError(f"band {p.bands.max()} in a bank of {band_count}")

        # Drift rows by point. Rows at the corner's own point add to the nominal
        # table, where a band of the table keeps its own periods.
        bands = p.bands.tolist()
        table = np.column_stack([p.period_fine0_s, p.period_fine128_s,
                                 p.period_fine255_s]).tolist()
        self.points = []
        shifted = []
        for vdd, temp, band, *periods in p.drift_periods.tolist():
            band = int(band)
            if band >= band_count:
                raise ParameterError(f"drift row of band {band} in a bank of {band_count}")
            if self._at((p.vdd, p.temp), vdd, temp):
                if band not in bands:
                    bands.append(band)
                    table.append(periods)
                continue
            slot = next((k for k, point in enumerate(self.points)
                         if self._at(point, vdd, temp)), len(self.points))
            if slot == len(self.points):
                self.points.append((vdd, temp))
                shifted.append(np.full((band_count, 3), np.nan))
            shifted[slot][band] = periods
        self.shifted = np.array(shifted).reshape(len(self.points), band_count, 3)
        order = np.argsort(bands)
        bands = np.array(bands)[order]
        table = np.array(table)[order]
        self.measured_mask = np.isin(every, bands)
        # (vdd, temp, band) that measured() answered False, for the bench's check
        self.missed = set()

        # Bands missing from a slice are interpolated linearly in period between
        # their measured neighbours, and extended past the ends with the end
        # bands' step, as the period of a capacitor bank is close to linear in its
        # code; a committed table measures all of them.
        columns = []
        for k in range(3):
            column = np.interp(every, bands, table[:, k])
            if bands.size > 1:
                low = (table[1, k] - table[0, k]) / (bands[1] - bands[0])
                high = (table[-1, k] - table[-2, k]) / (bands[-1] - bands[-2])
                column = np.where(every < bands[0], table[0, k] + low * (every - bands[0]),
                                  column)
                column = np.where(every > bands[-1],
                                  table[-1, k] + high * (every - bands[-1]), column)
            columns.append(column)
        self.table = np.column_stack(columns)
        if np.any(self.table <= 0):
            raise ParameterError("the band table extends to a period that is not positive")

        x0, x1, x2 = FINE_POINTS
        self._denominators = np.array([(x0 - x1) * (x0 - x2), (x1 - x0) * (x1 - x2),
                                       (x2 - x0) * (x2 - x1)])

    def _codes(self, band, fine):
        band = np.asarray(band)
        fine = np.asarray(fine, dtype=float)
        if np.any(band < 0) or np.any(band >= self.band_count):
            raise ParameterError(f"band outside 0..{self.band_count - 1}")
        if np.any(fine < 0) or np.any(fine > 255):
            raise ParameterError("fine code outside 0..255")
        return band.astype(int), fine

    @staticmethod
    def _at(point, vdd, temp):
        return (np.abs(vdd - point[0]) <= MATCH) & (np.abs(temp - point[1]) <= MATCH)

    def _point(self, vdd, temp):
        """vdd and temp as arrays, None standing for the corner's own point."""
        p = self.params
        return (np.asarray(p.vdd if vdd is None else vdd, dtype=float),
                np.asarray(p.temp if temp is None else temp, dtype=float))

    def measured(self, band, vdd=None, temp=None):
        """Whether each band was measured at its supply and temperature, rather than
        filled in between measured bands or carried there by the drift ratios."""
        band = np.asarray(band, dtype=int)
        inside = (band >= 0) & (band < self.band_count)
        band = np.clip(band, 0, self.band_count - 1)
        vdd, temp = self._point(vdd, temp)
        p = self.params
        found = self._at((p.vdd, p.temp), vdd, temp) & self.measured_mask[band]
        for slot, point in enumerate(self.points):
            found = found | (self._at(point, vdd, temp) & ~np.isnan(self.shifted[slot, band, 0]))
        found = found & inside
        if not found.all():
            vdd, temp, band = np.broadcast_arrays(vdd, temp, band)
            lost = ~found & np.broadcast_to(inside, found.shape)
            self.missed.update(zip(np.round(vdd[lost], 6).tolist(),
                                   np.round(temp[lost], 6).tolist(), band[lost].tolist()))
        return found

    def _weights(self, fine):
        """Lagrange weights of the period's parabola through the three codes."""
        x0, x1, x2 = FINE_POINTS
        return (np.stack([(fine - x1) * (fine - x2), (fine - x0) * (fine - x2),
                          (fine - x0) * (fine - x1)], axis=-1) / self._denominators)

    def period_nominal(self, band, fine):
        """Period at the calibration supply and temperature (s)."""
        band, fine = self._codes(band, fine)
        return np.sum(self.table[band] * self._weights(fine), axis=-1)

    def drift_ratio(self, band, vdd=None, temp=None):
        """Frequency at (vdd, temp) over frequency at the corner's own point."""
        p = self.params
        band = np.asarray(band, dtype=float)
        rows = []
        for index in range(p.drift_bands.size):
            ratio = np.ones(())
            if vdd is not None:
                ratio = ratio * _interp_line(vdd, p.vdd_points, p.vdd_ratio[index])
            if temp is not None:
                ratio = ratio * _interp_line(temp, p.temp_points, p.temp_ratio[index])
            rows.append(ratio)
        rows = np.stack(np.broadcast_arrays(*rows))
        shape = np.broadcast_shapes(rows.shape[1:], band.shape)
        rows = np.broadcast_to(rows.reshape(rows.shape[:1] + (1,) * (len(shape) - rows.ndim + 1)
                                            + rows.shape[1:]), rows.shape[:1] + shape)
        if p.drift_bands.size == 1:
            return rows[0]

        # linear in band between drift bands, flat past the outer ones
        edges = p.drift_bands
        clipped = np.broadcast_to(np.clip(band, edges[0], edges[-1]), shape)
        lower = np.clip(np.searchsorted(edges, clipped, side="right") - 1, 0, edges.size - 2)
        weight = (clipped - edges[lower]) / (edges[lower + 1] - edges[lower])
        low = np.take_along_axis(rows, lower[None], 0)[0]
        high = np.take_along_axis(rows, lower[None] + 1, 0)[0]
        return low + weight * (high - low)

    def period(self, band, fine, vdd=None, temp=None):
        """Period (s), from a row measured at (vdd, temp) where there is one, else
        from the nominal table and the drift ratios."""
        modelled = self.period_nominal(band, fine) / self.drift_ratio(band, vdd, temp)
        if not self.points or (vdd is None and temp is None):
            return modelled
        band, fine = self._codes(band, fine)
        vdd, temp = self._point(vdd, temp)
        rows = np.full(np.broadcast_shapes(band.shape, vdd.shape, temp.shape) + (3,), np.nan)
        for slot, point in enumerate(self.points):
            here = self._at(point, vdd, temp)[..., None]
            rows = np.where(here & np.isnan(rows), self.shifted[slot, band], rows)
        measured = np.sum(rows * self._weights(fine), axis=-1)
        return np.where(np.isnan(measured), modelled, measured)

    def frequency(self, band, fine, vdd=None, temp=None):
        """f in Hz for band 0..127 and fine 0..255 (fine may be fractional)."""
        return 1.0 / self.period(band, fine, vdd, temp)

    def band_for(self, frequency, fine=128):
        """The band whose period at the given fine code is nearest to 1/frequency."""
        periods = self.period_nominal(np.arange(self.band_count), np.full(self.band_count, fine))
        return int(np.argmin(np.abs(periods - 1.0 / frequency)))

    def fine_for(self, band, frequency, vdd=None, temp=None):
        """Fractional fine code giving frequency in band, None outside the band."""
        codes = np.linspace(0, 255, 1021)
        f = self.frequency(np.full(codes.shape, band), codes, vdd, temp)
        if not f[0] <= frequency <= f[-1]:
            return None
        return float(np.interp(frequency, f, codes))


def _interp_line(value, points, ratios):
    """Piecewise-linear through the points, extended linearly past both ends."""
    value = np.asarray(value, dtype=float)
    inside = np.interp(value, points, ratios)
    low = ratios[0] + (value - points[0]) * (ratios[1] - ratios[0]) / (points[1] - points[0])
    high = ratios[-1] + (value - points[-1]) * (ratios[-1] - ratios[-2]) / (points[-1] - points[-2])
    return np.where(value < points[0], low, np.where(value > points[-1], high, inside))

