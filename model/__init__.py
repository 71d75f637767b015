"""Behavioural model of the Tausink sink: static transfer, mismatch and the gate loop."""

from model.parameters import ParameterError, load, save, validate
from model.static import output_current, copy_error, inl_endpoint, output_change
from model.dynamic import simulate_step
from model.calls import CORNERS, CallError, load_corner, output_current_a, step
