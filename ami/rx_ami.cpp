// ara-lock's receiver as an IBIS-AMI model (IBIS 7 AMI API): CTLE and half-rate clock recovery.
// GetWave filters the pads' waveform with the corner's CTLE and steps model/cdr.py's loop on it,
// returning one pre-edge-aligned clock time a ring period, -1 after the last (docs/blocks.md).
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <deque>
#include <string>
#include <vector>

#include "corners.h"

namespace {

const double PI = 3.14159265358979323846;
const double UI_NOM = 125e-12;          // the detector's table and pulse widths hold at 8 Gb/s
const char *ROOT = "ara_lock_rx";

// one second-order section in transposed direct form II
struct Biquad {
    double b0, b1, b2, a1, a2;
    double z1 = 0.0, z2 = 0.0;
    double step(double x) {
        double y = b0 * x + z1;
        z1 = b1 * x - a1 * y + z2;
        z2 = b2 * x - a2 * y;
        return y;
    }
};

// (n0 + n1 s + n2 s^2) / (d0 + d1 s + d2 s^2) with s = (2/T)(1 - 1/z)/(1 + 1/z)
Biquad bilinear(const double n[3], const double d[3], double T) {
    double k = 2.0 / T, k2 = k * k;
    double B0 = n[0] + n[1] * k + n[2] * k2, B1 = 2 * n[0] - 2 * n[2] * k2, B2 = n[0] - n[1] * k + n[2] * k2;
    double A0 = d[0] + d[1] * k + d[2] * k2, A1 = 2 * d[0] - 2 * d[2] * k2, A2 = d[0] - d[1] * k + d[2] * k2;
    Biquad b;
    b.b0 = B0 / A0; b.b1 = B1 / A0; b.b2 = B2 / A0; b.a1 = A1 / A0; b.a2 = A2 / A0;
    return b;
}

// the corner's H(s): one section a complex pair or two real poles, zeros two a section
std::vector<Biquad> ctle_sections(const AmiCorner &c, double T, std::string &err) {
    std::vector<std::vector<double>> den;
    for (int i = 0; i < c.nc; i++) {
        double w = 2 * PI * c.pair_f[i];
        den.push_back({1.0, 1.0 / (w * c.pair_q[i]), 1.0 / (w * w)});
    }
    for (int i = 0; i < c.np; i += 2) {
        double p1 = 2 * PI * c.poles[i];
        if (i + 1 < c.np) {
            double p2 = 2 * PI * c.poles[i + 1];
            den.push_back({1.0, 1.0 / p1 + 1.0 / p2, 1.0 / (p1 * p2)});
        } else {
            den.push_back({1.0, 1.0 / p1, 0.0});
        }
    }
    std::vector<Biquad> out;
    if (c.nz > 2 * (int)den.size()) {
        err = "more zeros than two a section";
        return out;
    }
    int iz = 0;
    for (size_t s = 0; s < den.size(); s++) {
        double n[3] = {1.0, 0.0, 0.0};
        if (iz + 1 < c.nz) {
            double z1 = 2 * PI * c.zeros[iz], z2 = 2 * PI * c.zeros[iz + 1];
            n[1] = 1.0 / z1 + 1.0 / z2; n[2] = 1.0 / (z1 * z2); iz += 2;
        } else if (iz < c.nz) {
            n[1] = 1.0 / (2 * PI * c.zeros[iz]); iz += 1;
        }
        if (s == 0) for (double &x : n) x *= c.k;
        out.push_back(bilinear(n, den[s].data(), T));
    }
    return out;
}

// parameter leaves "(name value)" of an AMI parameter string, any depth
struct Leaf { std::string name, value; };

std::vector<Leaf> parse_params(const char *s) {
    std::vector<std::string> tok;
    for (const char *p = s ? s : ""; *p;) {
        if (isspace((unsigned char)*p)) { p++; continue; }
        if (*p == '(' || *p == ')') { tok.push_back(std::string(1, *p)); p++; continue; }
        std::string t;
        if (*p == '"') {
            p++;
            while (*p && *p != '"') t += *p++;
            if (*p) p++;
        } else {
            while (*p && !isspace((unsigned char)*p) && *p != '(' && *p != ')') t += *p++;
        }
        tok.push_back(t);
    }
    std::vector<Leaf> out;
    for (size_t i = 0; i + 3 < tok.size(); i++)
        if (tok[i] == "(" && tok[i + 1] != "(" && tok[i + 1] != ")" && tok[i + 2] != "(" &&
            tok[i + 2] != ")" && tok[i + 3] == ")")
            out.push_back({tok[i + 1], tok[i + 2]});
    return out;
}

struct Model {
    const AmiCorner *c = nullptr;
    bool ok = false;
    double T = 0.0, bit_time = 0.0;
    std::vector<Biquad> ctle;
    // crossing detector on the CTLE output
    long n_seen = 0;
    double y_prev = 0.0, e_zero = 0.0, hyst = 0.005;
    int state = 0;                                  // +1 / -1 once the output passed +-hyst
    std::deque<std::pair<double, double>> undecided; // (zero crossing, time it became known)
    // ring and loop (model/cdr.py's Lane with sel = 0, cps_en off, lf_hold off)
    double t = 0.0, lead = 0.0, ct = 0.0, tau = 0.0;
    long m = 0;
    double vavg = 0.0, u = 0.0, vctrl = 0.0, t_ck = 0.0;
    bool have_ck = false, ref_open = false;
    std::vector<double> pd_q;                       // charge a transition, C
    std::string msg, out;

    double f_ring() const { return c->f_centre * tune(vctrl); }

    double tune(double v) const {                   // g(v): np.interp over the fine-tune curve
        const double *xs = c->tune_v, *gs = c->tune_g;
        int n = c->tune_n;
        if (v <= xs[0]) return gs[0];
        if (v >= xs[n - 1]) return gs[n - 1];
        int i = 0;
        while (xs[i + 1] < v) i++;
        return gs[i] + (v - xs[i]) * (gs[i + 1] - gs[i]) / (xs[i + 1] - xs[i]);
    }

    double tune_inverse(double g) const {           // vctrl at which g(vctrl) = g, in [vlo, vhi]
        const double *xs = c->tune_v, *gs = c->tune_g;
        int n = c->tune_n;
        double v;
        if (g <= gs[0]) v = xs[0];
        else if (g >= gs[n - 1]) v = xs[n - 1];
        else {
            int i = 0;
            while (gs[i + 1] < g) i++;
            v = xs[i] + (g - gs[i]) * (xs[i + 1] - xs[i]) / (gs[i + 1] - gs[i]);
        }
        return std::fmin(std::fmax(v, c->vlo), c->vhi);
    }

    void clamp() {                                  // vctrl and C1 within the pump's window
        double vc = vavg + u * c->c1 / ct;
        if (vc > c->vhi || vc < c->vlo) {
            double v1 = vavg - u * c->c2 / ct;
            vc = std::fmin(std::fmax(vc, c->vlo), c->vhi);
            v1 = std::fmin(std::fmax(v1, c->vlo), c->vhi);
            vavg = (c->c1 * v1 + c->c2 * vc) / ct;
            u = vc - v1;
        }
        vctrl = vc;
    }

    void charge(double q) {                         // C2 takes it at once (R keeps it from C1)
        vavg += q / ct;
        u += q / c->c2;
        clamp();
    }

    double table(double x) const {                  // np.interp over the detector's table
        const double *xs = c->pd_x;
        int n = c->pd_n;
        if (x <= xs[0]) return pd_q[0];
        if (x >= xs[n - 1]) return pd_q[n - 1];
        int lo = 0, hi = n - 1;
        while (hi - lo > 1) {
            int mid = (lo + hi) / 2;
            if (xs[mid] <= x) lo = mid; else hi = mid;
        }
        return pd_q[lo] + (x - xs[lo]) * (pd_q[hi] - pd_q[lo]) / (xs[hi] - xs[lo]);
    }

    void detect(double tc) {                        // a ckrec edge: the transitions its latch decides
        if (ref_open) charge(-c->icp * (tc - t_ck - UI_NOM));
        std::vector<double> done;
        while (!undecided.empty() && undecided.front().first < tc - lead &&
               undecided.front().second <= tc) {
            done.push_back(undecided.front().first);
            undecided.pop_front();
        }
        size_t n = done.size();
        if (n % 2) {
            double x = done[n - 1] - (tc - UI_NOM / 2);
            double q = table(x);
            if (x < c->pd_pin && have_ck) q += c->iup * (tc - t_ck - UI_NOM);
            charge(q);
        }
        for (size_t i = 0; i + 1 < n; i += 2) charge(c->iup * (done[i + 1] - done[i]));
        ref_open = n % 2 == 1;
        t_ck = tc;
        have_ck = true;
    }

    void crossing(double y, double ty) {           // zero crossings, kept once past the hysteresis
        if (n_seen > 0 && ((y_prev >= 0.0) != (y >= 0.0)))
            e_zero = ty - T + T * y_prev / (y_prev - y);
        if (state == 0) {
            if (y > hyst) state = 1;
            else if (y < -hyst) state = -1;
        } else if (state > 0 && y < -hyst) {
            undecided.emplace_back(e_zero, ty);
            state = -1;
        } else if (state < 0 && y > hyst) {
            undecided.emplace_back(e_zero, ty);
            state = 1;
        }
        y_prev = y;
    }
};

void set_out(Model *md) {
    char buf[160];
    if (md->ok && md->c)
        snprintf(buf, sizeof buf, "(%s (vctrl %.6g) (f_ring %.9g))", ROOT, md->vctrl, md->f_ring());
    else
        snprintf(buf, sizeof buf, "(%s )", ROOT);
    md->out = buf;
}

}  // namespace

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval,
              double bit_time, char *AMI_parameters_in, char **AMI_parameters_out,
              void **AMI_memory_handle, char **msg) {
    Model *md = new Model();
    *AMI_memory_handle = md;
    std::string corner = "tt", err;
    double start_phase = 0.0;
    bool start_tuned = false;
    for (const Leaf &l : parse_params(AMI_parameters_in)) {
        if (l.name == "corner") corner = l.value;
        else if (l.name == "start_phase") start_phase = atof(l.value.c_str());
        else if (l.name == "start_tuned") start_tuned = l.value == "True" || l.value == "1";
        else if (l.name == "hysteresis") md->hyst = atof(l.value.c_str());
    }
    for (int i = 0; i < AMI_N_CORNERS; i++)
        if (corner == AMI_CORNERS[i].name) md->c = &AMI_CORNERS[i];
    if (!md->c) err = "unknown corner '" + corner + "' (tt, ss or ff)";
    else if (!(sample_interval > 0.0) || !(bit_time > 0.0)) err = "sample interval and bit time must be > 0";
    else if (bit_time / sample_interval < 4.0) err = "fewer than 4 samples a bit";
    else if (!(start_phase >= 0.0 && start_phase < 2.0)) err = "start_phase must lie in [0, 2) UI";
    else if (!(md->hyst >= 0.0)) err = "hysteresis must be >= 0";
    if (err.empty()) md->ctle = ctle_sections(*md->c, sample_interval, err);
    if (!err.empty()) {
        md->msg = std::string(ROOT) + ": error: " + err;
        set_out(md);
        *AMI_parameters_out = (char *)md->out.c_str();
        *msg = (char *)md->msg.c_str();
        return 0;
    }
    const AmiCorner &c = *md->c;
    md->ok = true;
    md->T = sample_interval;
    md->bit_time = bit_time;
    // statistical mode: every row (victim and aggressors) through the CTLE from rest
    for (long r = 0; r <= aggressors; r++) {
        std::vector<Biquad> f = md->ctle;
        double *row = impulse_matrix + r * row_size;
        for (long i = 0; i < row_size; i++) {
            double y = row[i];
            for (Biquad &b : f) y = b.step(y);
            row[i] = y;
        }
    }
    // the loop: the ring at its band's centre (vhold), or tuned to half the bit rate
    md->ct = c.c1 + c.c2;
    md->tau = c.r * c.c1 * c.c2 / md->ct;
    md->lead = UI_NOM / 2 - c.pd_wrap;
    md->pd_q.resize(c.pd_n);
    for (int i = 0; i < c.pd_n; i++) md->pd_q[i] = UI_NOM * c.pd_i[i];
    double v0 = c.vhold;
    if (start_tuned) v0 = md->tune_inverse(1.0 / (2.0 * bit_time * c.f_centre));
    md->vavg = v0;
    md->u = 0.0;
    md->clamp();
    md->t = start_phase * bit_time;     // ckrec's I crosses rising here (m = 0)
    char buf[320];
    snprintf(buf, sizeof buf,
             "%s: corner %s, CTLE of %zu biquads at %.4g ps (DC %.3f dB), ring band %d from %.6g GHz "
             "(vctrl %.4f V), %ld aggressor rows filtered",
             ROOT, c.name, md->ctle.size(), sample_interval * 1e12, 20 * std::log10(std::fabs(c.k)),
             c.band, md->f_ring() / 1e9, md->vctrl, aggressors);
    md->msg = buf;
    set_out(md);
    *AMI_parameters_out = (char *)md->out.c_str();
    *msg = (char *)md->msg.c_str();
    return 1;
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out,
                 void *AMI_memory) {
    Model *md = (Model *)AMI_memory;
    if (!md || !md->ok) {
        if (clock_times) clock_times[0] = -1.0;
        return 0;
    }
    for (long i = 0; i < wave_size; i++) {
        double y = wave[i];
        for (Biquad &b : md->ctle) y = b.step(y);
        wave[i] = y;
        md->crossing(y, md->n_seen * md->T);
        md->n_seen++;
    }
    // step the ring a quarter period at a time while its next edge lies within the samples
    double t_last = (md->n_seen - 1) * md->T;
    long nclk = 0;
    for (;;) {
        double t_end = md->t + 0.25 / md->f_ring();
        if (t_end > t_last) break;
        md->u *= std::exp(-(t_end - md->t) / md->tau);
        md->clamp();
        md->t = t_end;
        md->m++;
        int q = (int)(md->m & 3);
        if (q == 0 || q == 2) {
            md->detect(md->t);
            if (q == 0) clock_times[nclk++] = md->t - md->bit_time / 2;
        }
    }
    clock_times[nclk] = -1.0;
    set_out(md);
    *AMI_parameters_out = (char *)md->out.c_str();
    return 1;
}

long AMI_Close(void *AMI_memory) {
    delete (Model *)AMI_memory;
    return 1;
}

}  // extern "C"
