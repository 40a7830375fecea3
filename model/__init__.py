"""Behavioural model of cictherm's ratio-forming SAR."""
from model.dac import (Arrays, NetlistError, Units, draw_arrays, mismatch_rng, noise_rng,
                       parse_cdac, unit_c)
from model.figures import dnl_lsb, figures, min_step_codes, raw_errors, trim_rows
from model.params import Params, mu_of
from model.sar import convert, ktc_v, top_step
