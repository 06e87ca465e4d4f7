/* step bound of ngspice's GetSyncData callback, called at every time point of a transient */

struct clinc_window {
    int active;
    double begin;
    double end;
    double fine;
    double final;
    double margin;
};

struct clinc_window clinc_window;

int clinc_sync(double now, double *delta, double old, int redo, int ident, int location, void *user)
{
    double gap, last;

    (void) old;
    (void) redo;
    (void) ident;
    (void) location;
    (void) user;
    if (!clinc_window.active)
        return 0;

    /* a step that starts ahead of the window ends at its opening at the latest */
    if (now < clinc_window.begin) {
        gap = clinc_window.begin - now;
        if (gap < clinc_window.fine)
            gap = clinc_window.fine;
        if (*delta > gap)
            *delta = gap;
    } else if (now < clinc_window.end && *delta > clinc_window.fine) {
        *delta = clinc_window.fine;
    }

    /* ngspice moves a step past the final time to just short of it and then fails on the next, so the last
       step ends a margin short of the final time, which ngspice takes as the end */
    last = clinc_window.final - now - clinc_window.margin;
    if (last > 0 && last < *delta)
        *delta = last;
    return 0;
}
