from .checks import ModelError, positive, positives, read_table, read_toml, real, reals
from .gain import (GainDifferences, LntaOutput, c_d, eq1_zmix, eq2_avx, eq3_gm1, eq4_avy, eq5_avout, eq6_zmix, eq7_avx,
                   eq8_gm2, eq9_avy, eq10_avout, eq11_gain_differences, lnta_output, parallel, z_bb, z_bb_dc)
from .linearity import eq13_iip3, eq14_iip3, eq22_sfdr
from .network import pre_gain, rc_cr_capacitor
from .noise import (BETA, DSB_STEP_DB, FOLDING, LoForm, NoiseTerms, eq12_noise_factor, eq12_terms, lo_form, nf_dsb_db,
                    nf_ssb_db, noise_factor)
