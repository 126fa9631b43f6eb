/* osdi_nan.c -- a probe for ngspice runs that stop with "timestep too
 * small": loaded with LD_PRELOAD, it wraps the eval function of every OSDI
 * model ngspice loads (the kit's psp103.osdi, r3_cmc.osdi, ...) and writes
 * to standard error
 *   osdinan: MODEL made N NaN (call K, t=T, flags=F): NODE=V ...
 * for the first 30 evaluations after which the instance's data holds more
 * NaN words than before, with the node voltages it was given, and
 *   osdiwild: call K t=T MODEL TERMINAL[index]=V ...
 * for the first 60 evaluations given a terminal voltage beyond OSDI_WILD
 * volts (default 3), the index being ngspice's node number.
 *   gcc -O1 -shared -fPIC -o osdi_nan.so study/osdi_nan.c -ldl -lm
 *   OMP_NUM_THREADS=1 LD_PRELOAD=$PWD/osdi_nan.so ngspice -b run.sp
 * The descriptor's leading fields follow the OSDI header of ngspice
 * (src/osdi/osdi.h); only those up to eval are read. */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

typedef uint32_t (*eval_fn)(void *, void *, void *, void *);

typedef struct {
    char *name, *units, *residual_units;
    uint32_t resist_residual_off, react_residual_off, resist_limit_rhs_off, react_limit_rhs_off;
    _Bool is_flow;
} Node;

typedef struct {
    char *name;
    uint32_t num_nodes, num_terminals;
    Node *nodes;
    uint32_t num_jacobian_entries;
    void *jacobian_entries;
    uint32_t num_collapsible;
    void *collapsible;
    uint32_t collapsed_offset;
    void *noise_sources;
    uint32_t num_noise_src, num_params, num_instance_params, num_opvars;
    void *param_opvar;
    uint32_t node_mapping_offset, jacobian_ptr_resist_offset, num_states, state_idx_off;
    uint32_t bound_step_offset, instance_size, model_size;
    void *access, *setup_model, *setup_instance;
    eval_fn eval;
} Desc;

typedef struct {
    char **names;
    double *vals;
    char **names_str, **vals_str;
    double abstime;
    double *prev_solve, *prev_state, *next_state;
    uint32_t flags;
} SimInfo;

#define MAXD 16
static Desc *descs[MAXD];
static eval_fn orig[MAXD];
static int nd, made, wild;
static long calls;
static double wild_v = -1;

static int nans(const double *p, uint32_t n)
{
    int k = 0;
    for (uint32_t i = 0; i < n; i++)
        k += isnan(p[i]) != 0;
    return k;
}

static uint32_t wrap(int k, void *h, void *inst, void *model, void *info)
{
    Desc *d = descs[k];
    SimInfo *si = info;
    uint32_t *map = (uint32_t *)((char *)inst + d->node_mapping_offset);
    uint32_t n = d->instance_size / 8;
    if (wild_v < 0) {
        const char *e = getenv("OSDI_WILD");
        wild_v = e ? atof(e) : 3.0;
    }
    calls++;
    int big = 0;
    for (uint32_t j = 0; j < d->num_terminals; j++)
        big |= fabs(si->prev_solve[map[j]]) > wild_v;
    if (big && wild < 60) {
        fprintf(stderr, "osdiwild: call %ld t=%.6e %s", calls, si->abstime, d->name);
        for (uint32_t j = 0; j < d->num_terminals; j++)
            fprintf(stderr, " %s[%u]=%.4g", d->nodes[j].name, map[j], si->prev_solve[map[j]]);
        fprintf(stderr, "\n");
        wild++;
    }
    int before = nans(inst, n);
    uint32_t r = orig[k](h, inst, model, info);
    int after = nans(inst, n);
    if (after > before && made < 30) {
        fprintf(stderr, "osdinan: %s made %d NaN (call %ld, t=%.6e, flags=%u):", d->name,
                after - before, calls, si->abstime, si->flags);
        for (uint32_t j = 0; j < d->num_nodes; j++)
            fprintf(stderr, " %s=%.6g", d->nodes[j].name, si->prev_solve[map[j]]);
        fprintf(stderr, "\n");
        made++;
    }
    return r;
}

#define W(k) static uint32_t w##k(void *h, void *i, void *m, void *s) { return wrap(k, h, i, m, s); }
W(0) W(1) W(2) W(3) W(4) W(5) W(6) W(7) W(8) W(9) W(10) W(11) W(12) W(13) W(14) W(15)
static eval_fn tramp[MAXD] = {w0, w1, w2, w3, w4, w5, w6, w7, w8, w9, w10, w11, w12, w13, w14, w15};

static void *(*real_dlsym)(void *, const char *);

/* ngspice finds a library's models by dlsym; hand it a copy of the
   descriptor array with each eval wrapped */
void *dlsym(void *handle, const char *sym)
{
    if (!real_dlsym)
        real_dlsym = dlvsym(RTLD_NEXT, "dlsym", "GLIBC_2.34");
    if (!real_dlsym)
        real_dlsym = dlvsym(RTLD_NEXT, "dlsym", "GLIBC_2.2.5");
    if (!real_dlsym) {
        fprintf(stderr, "osdinan: no dlsym to wrap\n");
        abort();
    }
    void *p = real_dlsym(handle, sym);
    if (!p || strcmp(sym, "OSDI_DESCRIPTORS") != 0)
        return p;
    uint32_t *num = real_dlsym(handle, "OSDI_NUM_DESCRIPTORS");
    uint32_t *size = real_dlsym(handle, "OSDI_DESCRIPTOR_SIZE");
    if (!num || !size) {
        fprintf(stderr, "osdinan: a library without OSDI_NUM_DESCRIPTORS or OSDI_DESCRIPTOR_SIZE\n");
        abort();
    }
    char *copy = malloc((size_t)*num * *size);
    memcpy(copy, p, (size_t)*num * *size);
    for (uint32_t i = 0; i < *num; i++) {
        if (nd == MAXD) {
            fprintf(stderr, "osdinan: more than %d OSDI models\n", MAXD);
            abort();
        }
        Desc *d = (Desc *)(copy + (size_t)i * *size);
        descs[nd] = d;
        orig[nd] = d->eval;
        d->eval = tramp[nd];
        fprintf(stderr, "osdinan: wrapped %s (%u nodes, instance %u bytes)\n", d->name, d->num_nodes, d->instance_size);
        nd++;
    }
    return copy;
}
