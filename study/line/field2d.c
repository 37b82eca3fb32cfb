// ============================================================================
// field2d.c  Laplace solve of three wires over a plane
// ============================================================================

#include <math.h>
#include <stdio.h>
#include <stdlib.h>

#define EPSILON0 8.8541878128 // aF/um

enum { FREE, MIDDLE, LEFT, RIGHT, PLANE, BOX };

typedef struct {
    int count;
    double *position;
} Axis;

static void fail(const char *message)
{
    fprintf(stderr, "field2d: %s\n", message);
    exit(1);
}

static int on_grid(double value, double pitch)
{
    double steps = value / pitch;
    return fabs(steps - floor(steps + 0.5)) < 1e-6;
}

// uniform from start to core, then cells growing by 1.1 up to 0.25 um;
// the graded cells are stretched so the last node lands on the box
static Axis build_axis(double start, double core, double box, double pitch)
{
    int uniform = (int)floor((core - start) / pitch + 0.5);
    int capacity = uniform + 10000;
    double *position = malloc(sizeof(double) * capacity);
    int count = 0;

    for (int i = 0; i <= uniform; i++)
        position[count++] = start + i * pitch;

    int graded = count;
    double step = pitch, last = core;
    while (last < box - 1e-9) {
        step = fmin(step * 1.1, 0.25);
        last += step;
        if (count >= capacity)
            fail("axis too long");
        position[count++] = last;
    }
    for (int i = graded; i < count; i++)
        position[i] = core + (position[i] - core) * (box - core) / (last - core);

    return (Axis){ count, position };
}

static Axis mirror_axis(Axis half)
{
    int count = 2 * half.count - 1;
    double *position = malloc(sizeof(double) * count);
    for (int i = 0; i < half.count; i++) {
        position[half.count - 1 - i] = -half.position[i];
        position[half.count - 1 + i] = half.position[i];
    }
    return (Axis){ count, position };
}

int main(int argc, char **argv)
{
    if (argc < 5)
        fail("usage: field2d WIDTH SPACE PITCH MARGIN [NEIGHBOURS [HEIGHT THICKNESS ER]]");
    double width = atof(argv[1]);
    double space = atof(argv[2]);
    double pitch = atof(argv[3]);
    double margin = atof(argv[4]);
    int neighbours = argc > 5 ? atoi(argv[5]) : 1;
    double height = argc > 6 ? atof(argv[6]) : 1.03;
    double thickness = argc > 7 ? atof(argv[7]) : 0.49;
    double permittivity = argc > 8 ? atof(argv[8]) : 4.1;
    if (width <= 0 || space <= 0 || pitch <= 0 || margin <= 0 || height <= 0 || thickness <= 0 || permittivity <= 0)
        fail("every size and the permittivity must be positive");

    // geometry, every conductor edge on a grid line
    double middle_edge = width / 2;
    double inner_edge = middle_edge + space;
    double outer_edge = neighbours ? inner_edge + width : middle_edge;
    double bottom = height, top = height + thickness;
    double edges[] = { middle_edge, inner_edge, outer_edge, bottom, top };
    for (int k = 0; k < 5; k++)
        if (!on_grid(edges[k], pitch))
            fail("conductor edge is not on the grid");

    // grid, uniform to 1 um past the conductors, box at MARGIN past them
    Axis x = mirror_axis(build_axis(0, outer_edge + fmin(1.0, margin), outer_edge + margin, pitch));
    Axis y = build_axis(0, top + fmin(1.0, margin), top + margin, pitch);
    int nx = x.count, ny = y.count;
    long nodes = (long)nx * ny;

    unsigned char *kind = calloc(nodes, 1);
    double *potential = calloc(nodes, sizeof(double));
    double *east = calloc(nodes, sizeof(double));
    double *north = calloc(nodes, sizeof(double));
    double *diagonal = calloc(nodes, sizeof(double));
    double *residual = calloc(nodes, sizeof(double));
    double *search = calloc(nodes, sizeof(double));
    double *product = calloc(nodes, sizeof(double));
    double *scaled = calloc(nodes, sizeof(double));
    if (!kind || !potential || !east || !north || !diagonal || !residual || !search || !product || !scaled)
        fail("out of memory");

    // conductors, plane and box
    for (int j = 0; j < ny; j++)
        for (int i = 0; i < nx; i++) {
            long p = (long)j * nx + i;
            double px = x.position[i], py = y.position[j];
            int level = py >= bottom - 1e-9 && py <= top + 1e-9;
            if (j == 0)
                kind[p] = PLANE;
            else if (i == 0 || i == nx - 1 || j == ny - 1)
                kind[p] = BOX;
            else if (level && fabs(px) <= middle_edge + 1e-9)
                kind[p] = MIDDLE;
            else if (neighbours && level && -px >= inner_edge - 1e-9 && -px <= outer_edge + 1e-9)
                kind[p] = LEFT;
            else if (neighbours && level && px >= inner_edge - 1e-9 && px <= outer_edge + 1e-9)
                kind[p] = RIGHT;
            potential[p] = kind[p] == MIDDLE ? 1.0 : 0.0;
        }

    // finite-volume edge weights, dual face over edge length
    for (int j = 0; j < ny; j++)
        for (int i = 0; i < nx; i++) {
            long p = (long)j * nx + i;
            double face_y = (y.position[j < ny - 1 ? j + 1 : j] - y.position[j > 0 ? j - 1 : j]) / 2;
            double face_x = (x.position[i < nx - 1 ? i + 1 : i] - x.position[i > 0 ? i - 1 : i]) / 2;
            if (i < nx - 1)
                east[p] = face_y / (x.position[i + 1] - x.position[i]);
            if (j < ny - 1)
                north[p] = face_x / (y.position[j + 1] - y.position[j]);
        }
    for (int j = 1; j < ny - 1; j++)
        for (int i = 1; i < nx - 1; i++) {
            long p = (long)j * nx + i;
            diagonal[p] = east[p] + east[p - 1] + north[p] + north[p - nx];
        }

#define LAPLACIAN(source, target)                                                           \
    for (int j = 1; j < ny - 1; j++)                                                        \
        for (int i = 1; i < nx - 1; i++) {                                                  \
            long p = (long)j * nx + i;                                                      \
            double centre = source[p];                                                      \
            target[p] = kind[p] != FREE ? 0                                                 \
                : east[p] * (centre - source[p + 1]) + east[p - 1] * (centre - source[p - 1]) \
                + north[p] * (centre - source[p + nx]) + north[p - nx] * (centre - source[p - nx]); \
        }

    // Jacobi-preconditioned conjugate gradient on the free nodes
    LAPLACIAN(potential, product);
    double start = 0, rho = 0;
    for (long p = 0; p < nodes; p++) {
        residual[p] = kind[p] == FREE ? -product[p] : 0;
        scaled[p] = kind[p] == FREE ? residual[p] / diagonal[p] : 0;
        search[p] = scaled[p];
        start += residual[p] * residual[p];
        rho += residual[p] * scaled[p];
    }
    start = sqrt(start);

    int iteration, limit = 200000;
    for (iteration = 1; iteration <= limit; iteration++) {
        LAPLACIAN(search, product);
        double curvature = 0;
        for (long p = 0; p < nodes; p++)
            curvature += search[p] * product[p];
        double alpha = rho / curvature;
        double norm = 0, rho_next = 0;
        for (long p = 0; p < nodes; p++) {
            if (kind[p] != FREE)
                continue;
            potential[p] += alpha * search[p];
            residual[p] -= alpha * product[p];
            scaled[p] = residual[p] / diagonal[p];
            norm += residual[p] * residual[p];
            rho_next += residual[p] * scaled[p];
        }
        if (sqrt(norm) < 1e-11 * start)
            break;
        double beta = rho_next / rho;
        rho = rho_next;
        for (long p = 0; p < nodes; p++)
            search[p] = kind[p] == FREE ? scaled[p] + beta * search[p] : 0;
    }
    if (iteration > limit)
        fail("solver did not converge");

    // charge on each conductor, Gauss's law over its dual cells
    double charge[6] = { 0 };
    for (int j = 0; j < ny; j++)
        for (int i = 0; i < nx; i++) {
            long p = (long)j * nx + i;
            if (kind[p] == FREE)
                continue;
            double v = potential[p], flux = 0;
            if (i < nx - 1 && kind[p + 1] == FREE) flux += east[p] * (v - potential[p + 1]);
            if (i > 0 && kind[p - 1] == FREE)      flux += east[p - 1] * (v - potential[p - 1]);
            if (j < ny - 1 && kind[p + nx] == FREE) flux += north[p] * (v - potential[p + nx]);
            if (j > 0 && kind[p - nx] == FREE)     flux += north[p - nx] * (v - potential[p - nx]);
            charge[kind[p]] += flux;
        }

    // capacitance in aF/um, balance is the net charge over the middle charge
    double scale = EPSILON0 * permittivity;
    double balance = (charge[MIDDLE] + charge[LEFT] + charge[RIGHT] + charge[PLANE] + charge[BOX]) / charge[MIDDLE];
    printf("%6.3f %6.3f %7.4f %6.1f %10d %9d %8.2f %8.2f %8.2f %8.2f %8.2f %10d %9.1e\n",
           width, space, pitch, margin, neighbours, nx * ny, charge[MIDDLE] * scale,
           0.0 - charge[LEFT] * scale, 0.0 - charge[RIGHT] * scale, -charge[PLANE] * scale, -charge[BOX] * scale,
           iteration, balance);
    return 0;
}
