import numpy as np

from model.loop import Lock, Loop
from model.params import UI_PS, Params


class LaneModel:
    """One lane: the front end's threshold and noise, its loop and its preamble's edges.

    edge_offsets_ui places each preamble edge against the steady 1010 (PortModel.lane gives the pad's);
    without them the pad has no ISI.
    """

    def __init__(self, params, offset_mv=0.0, skew_ps=0.0, seed=1, edge_offsets_ui=None):
        if not isinstance(params, Params):
            raise TypeError("params must be a model.params.Params")
        self.params = params
        self.offset_mv = float(offset_mv)
        self.skew_ps = float(skew_ps)
        self.random = np.random.default_rng(seed)
        self.loop = Loop(params)
        self.edge_offsets_ui = None if edge_offsets_ui is None else np.asarray(edge_offsets_ui, dtype=float)

    def threshold_mv(self, code):
        if not -32 <= code <= 31:
            raise ValueError(f"offset code {code} outside -32 to 31")
        return self.offset_mv + code * self.params.dac_step_mv

    def sample_at_vref(self, code):
        noise = self.random.normal(0.0, self.params.amp_noise_mv) if self.params.amp_noise_mv else 0.0
        return int(0.0 > self.threshold_mv(int(code)) + noise)

    def lock(self, arrival_ui, middle_on_edge=False):
        """Lock over the preamble. With middle_on_edge the arrival is replaced by the detector's wrap."""
        if middle_on_edge:
            arrival = self.loop.wrap_arrival()
        else:
            arrival = (float(arrival_ui) + self.skew_ps / UI_PS) % 1.0
        return self.loop.lock(arrival, self.edge_offsets_ui)

    def sample_index(self, launch_ui, arrival_abs_ui, lock):
        """Clk rising edge that samples the bit launched in UI launch_ui.

        In lock arrival plus delay sits next to a whole number of UI (the Clk falling edge), so the
        rising edge half a UI later is found with floor, not round, to keep the rounding point half
        a UI away from the lock point.
        """
        return (launch_ui + int(np.floor(arrival_abs_ui + lock.delay_ui + 0.5))
                + self.params.pipeline_latency_ui)


__all__ = ["LaneModel", "Lock"]
