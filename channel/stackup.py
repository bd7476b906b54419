"""Board stack-up of ara-lock's channel: two coupled differential striplines (victim, aggressor).

Read by model/channel.py (RLGC, S-parameters) and channel/stripline.py (the netlist).
"""
# Stack-up, SI units (symmetric stripline, inhomogeneous dielectric):
#     plane / prepreg h_pp, er_pp / traces w, t: vp -- s -- vn -- d -- ap -- s -- an /
#     core h_core, er_core / plane
STACK = dict(
    w=80e-6,          # trace width: 3.1 mil, for about 100 ohm differential
    t=17e-6,          # half-ounce copper
    s=100e-6,         # spacing inside a pair
    d=80e-6,          # spacing between the victim and aggressor pairs (dense routing)
    h_core=75e-6,     # core below the traces
    h_pp=75e-6,       # prepreg above the traces
    er_core=3.9,
    er_pp=3.4,
    er_mut=2.9,       # effective permittivity of the trace-to-trace (edge) field: resin-rich gap
    tan_d=0.035,      # loss tangent of both layers (a lossy, low-cost laminate)
    rho=1.72e-8,      # copper resistivity
    k_r=1.7,          # skin-effect factor: plane return current and roughness
    length=None,      # set by LENGTH below
)
LENGTH = 0.3453       # m: solved for 14 dB loss at 4 GHz
F_REF = 4e9
N_COND = 4
NAMES = ["vp", "vn", "ap", "an"]

SKIN_POLES = [0.12e9, 0.8e9, 5e9, 35e9]          # corner frequencies of R||L branches
DIEL_POLES = [0.2e9, 3e9, 40e9]                 # corner frequencies of R-C branches
