#include "params.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <numeric>
#include <set>
#include <sstream>
#include <utility>

namespace model {

namespace {

void check_abscissae(const std::vector<double>& x, const std::vector<double>& y, const char* what)
{
    if (x.size() != y.size() || x.empty())
        throw ModelError(std::string(what) + ": no points");
    for (std::size_t i = 1; i < x.size(); ++i)
        if (!(x[i] > x[i - 1]))
            throw ModelError(std::string(what) + ": abscissae do not increase");
}

}

Curve::Curve(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y))
{
    check_abscissae(x_, y_, "curve");
    if (x_.size() < 2)
        throw ModelError("curve: needs two points");

    // secants, then Fritsch-Carlson tangents
    const std::size_t n = x_.size();
    std::vector<double> secant(n - 1);
    for (std::size_t i = 0; i + 1 < n; ++i)
        secant[i] = (y_[i + 1] - y_[i]) / (x_[i + 1] - x_[i]);
    tangent_.assign(n, 0.0);
    tangent_[0] = secant[0];
    tangent_[n - 1] = secant[n - 2];
    for (std::size_t i = 1; i + 1 < n; ++i) {
        if (secant[i - 1] * secant[i] <= 0)
            continue;
        const double h0 = x_[i] - x_[i - 1];
        const double h1 = x_[i + 1] - x_[i];
        const double w0 = 2 * h1 + h0;
        const double w1 = h1 + 2 * h0;
        tangent_[i] = (w0 + w1) / (w0 / secant[i - 1] + w1 / secant[i]);
    }
}

std::size_t Curve::segment(double at) const
{
    const auto upper = std::upper_bound(x_.begin(), x_.end(), at);
    const std::size_t index = upper == x_.begin() ? 0 : std::size_t(upper - x_.begin()) - 1;
    return std::min(index, x_.size() - 2);
}

double Curve::operator()(double at) const
{
    if (at <= x_.front())
        return y_.front() + tangent_.front() * (at - x_.front());
    if (at >= x_.back())
        return y_.back() + tangent_.back() * (at - x_.back());
    const std::size_t i = segment(at);
    const double h = x_[i + 1] - x_[i];
    const double t = (at - x_[i]) / h;
    const double t2 = t * t;
    const double t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * y_[i] + (t3 - 2 * t2 + t) * h * tangent_[i] +
           (-2 * t3 + 3 * t2) * y_[i + 1] + (t3 - t2) * h * tangent_[i + 1];
}

double Curve::slope(double at) const
{
    if (at <= x_.front())
        return tangent_.front();
    if (at >= x_.back())
        return tangent_.back();
    const std::size_t i = segment(at);
    const double h = x_[i + 1] - x_[i];
    const double t = (at - x_[i]) / h;
    const double t2 = t * t;
    return (6 * t2 - 6 * t) * y_[i] / h + (3 * t2 - 4 * t + 1) * tangent_[i] +
           (-6 * t2 + 6 * t) * y_[i + 1] / h + (3 * t2 - 2 * t) * tangent_[i + 1];
}

Table::Table(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y))
{
    check_abscissae(x_, y_, "table");
}

double Table::operator()(double at) const
{
    if (at <= x_.front())
        return y_.front();
    if (at >= x_.back())
        return y_.back();
    const std::size_t i = std::size_t(std::upper_bound(x_.begin(), x_.end(), at) - x_.begin()) - 1;
    const double t = (at - x_[i]) / (x_[i + 1] - x_[i]);
    return y_[i] + t * (y_[i + 1] - y_[i]);
}

double NoiseSource::operator()(double at) const
{
    if (freq.size() == 1)
        return psd.front();
    std::size_t i = std::size_t(std::upper_bound(freq.begin(), freq.end(), at) - freq.begin());
    i = std::clamp<std::size_t>(i, 1, freq.size() - 1) - 1;
    if (psd[i] <= 0 || psd[i + 1] <= 0) {
        const double t = std::clamp((at - freq[i]) / (freq[i + 1] - freq[i]), 0.0, 1.0);
        return psd[i] + t * (psd[i + 1] - psd[i]);
    }
    const double exponent = std::log(psd[i + 1] / psd[i]) / std::log(freq[i + 1] / freq[i]);
    return psd[i] * std::pow(at / freq[i], exponent);
}

std::string kind_name(NoiseKind kind)
{
    switch (kind) {
    case NoiseKind::timing:
        return "timing";
    case NoiseKind::current:
        return "current";
    case NoiseKind::series:
        return "series";
    case NoiseKind::freq:
        return "freq";
    }
    return "?";
}

namespace {

struct Line {
    std::string where;
    std::vector<std::string> fields;
};

double number(const Line& line, std::size_t index)
{
    const std::string& field = line.fields.at(index);
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(field.c_str(), &end);
    if (field.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw InputError(line.where + "field " + std::to_string(index + 1) + " (" + field +
                         ") is not a finite number");
    return value;
}

void arity(const Line& line, std::size_t count)
{
    if (line.fields.size() != count + 1)
        throw InputError(line.where + line.fields[0] + " takes " + std::to_string(count) +
                         " value(s), found " + std::to_string(line.fields.size() - 1));
}

struct Points {
    std::vector<std::vector<double>> rows;

    void add(std::vector<double> row) { rows.push_back(std::move(row)); }

    // sorted by the first column, duplicates refused
    void sort(const std::string& what)
    {
        std::sort(rows.begin(), rows.end());
        for (std::size_t i = 1; i < rows.size(); ++i)
            if (rows[i][0] == rows[i - 1][0])
                throw InputError(what + ": two points at " + std::to_string(rows[i][0]));
    }

    std::vector<double> column(std::size_t index) const
    {
        std::vector<double> values;
        for (const auto& row : rows)
            values.push_back(row[index]);
        return values;
    }
};

void check_span(const Points& points, const std::string& what, double fast, double slow)
{
    if (points.rows.empty())
        throw InputError("no " + what + " record");
    if (points.rows.front()[0] > fast + 1e-9 || points.rows.back()[0] < slow - 1e-9)
        throw InputError(what + " spans " + std::to_string(points.rows.front()[0]) + " to " +
                         std::to_string(points.rows.back()[0]) +
                         " V, short of the control window");
}

}

Params parse_params(const std::string& text, const std::string& name, int only_band)
{
    const std::set<std::string> scalars = {"vdd",       "temp", "fref", "pfd_reset",      "r1",
                                           "c1",        "c2",   "precharge_fast", "precharge_mid",
                                           "precharge_tau"};
    std::map<std::string, double> scalar;
    std::string corner;
    bool have_window = false;
    bool have_delay = false;
    Params params;
    std::array<Points, band_count> curves;
    Points pump;
    Points leak;
    std::vector<std::map<std::string, Points>> noise(1);
    std::vector<std::map<std::string, NoiseKind>> kinds(1);
    params.sites.emplace_back();

    std::istringstream in(text);
    std::string raw;
    std::size_t count = 0;
    while (std::getline(in, raw)) {
        ++count;
        const std::string content = raw.substr(0, raw.find('#'));
        Line line{name + ":" + std::to_string(count) + ": ", {}};
        std::istringstream words(content);
        for (std::string word; words >> word;)
            line.fields.push_back(word);
        if (line.fields.empty())
            continue;
        const std::string& record = line.fields[0];

        if (scalars.count(record)) {
            arity(line, 1);
            if (scalar.count(record))
                throw InputError(line.where + record + " given twice");
            scalar[record] = number(line, 1);
        } else if (record == "corner") {
            arity(line, 1);
            if (!corner.empty())
                throw InputError(line.where + "corner given twice");
            corner = line.fields[1];
        } else if (record == "window") {
            arity(line, 2);
            if (have_window)
                throw InputError(line.where + "window given twice");
            params.window_fast = number(line, 1);
            params.window_slow = number(line, 2);
            if (!(params.window_slow > params.window_fast))
                throw InputError(line.where + "window's slow end is not above its fast end");
            have_window = true;
        } else if (record == "curve") {
            arity(line, 3);
            const double band = number(line, 1);
            if (band != std::floor(band) || band < 0 || band >= band_count)
                throw InputError(line.where + "band " + line.fields[1] + " is not 0 to 15");
            const double freq = number(line, 3);
            if (!(freq > 0))
                throw InputError(line.where + "frequency must be positive");
            curves[std::size_t(band)].add({number(line, 2), freq});
        } else if (record == "pump") {
            arity(line, 3);
            const double source = number(line, 2);
            const double sink = number(line, 3);
            if (!(source > 0) || !(sink > 0))
                throw InputError(line.where + "pump currents are magnitudes and must be positive");
            pump.add({number(line, 1), source, sink});
        } else if (record == "leak") {
            arity(line, 2);
            leak.add({number(line, 1), number(line, 2)});
        } else if (record == "divider_delay") {
            if (line.fields.size() == 2) {
                if (have_delay)
                    throw InputError(line.where + "divider_delay given twice");
                params.divider_delay = number(line, 1);
                have_delay = true;
            } else {
                arity(line, 2);
                const double modulus = number(line, 1);
                if (modulus != std::floor(modulus) || modulus < 5 || modulus > 10)
                    throw InputError(line.where + "modulus " + line.fields[1] + " is not 5 to 10");
                if (params.divider_delays.count(int(modulus)))
                    throw InputError(line.where + "divider_delay of modulus " + line.fields[1] + " given twice");
                params.divider_delays[int(modulus)] = number(line, 2);
                if (params.divider_delays[int(modulus)] < 0)
                    throw InputError(line.where + "divider_delay cannot be negative");
            }
        } else if (record == "point") {
            arity(line, 2);
            const double band = number(line, 1);
            if (band != std::floor(band) || band < 0 || band >= band_count)
                throw InputError(line.where + "band " + line.fields[1] + " is not 0 to 15");
            Site site;
            site.placed = true;
            site.band = int(band);
            site.vctl = number(line, 2);
            params.sites.push_back(site);
            noise.emplace_back();
            kinds.emplace_back();
        } else if (record == "cross") {
            arity(line, 3);
            const double temp = number(line, 1);
            const double band = number(line, 2);
            if (band != std::floor(band) || band < 0 || band >= band_count)
                throw InputError(line.where + "band " + line.fields[2] + " is not 0 to 15");
            const double freq = number(line, 3);
            if (!(freq > 0))
                throw InputError(line.where + "frequency must be positive");
            if (params.cross[temp].count(int(band)))
                throw InputError(line.where + "cross of band " + line.fields[2] + " at " + line.fields[1] + " given twice");
            params.cross[temp][int(band)] = freq;
        } else if (record == "noise_ring") {
            arity(line, 1);
            Site& site = params.sites.back();
            if (site.noise_ring > 0)
                throw InputError(line.where + "noise_ring given twice");
            site.noise_ring = number(line, 1);
            if (!(site.noise_ring > 0))
                throw InputError(line.where + "noise_ring must be positive");
        } else if (record == "ring_lag") {
            arity(line, 1);
            Site& site = params.sites.back();
            if (site.has_lag)
                throw InputError(line.where + "ring_lag given twice");
            site.ring_lag = number(line, 1);
            if (site.ring_lag < 0)
                throw InputError(line.where + "ring_lag cannot be negative");
            site.has_lag = true;
        } else if (record == "pump_tail") {
            arity(line, 2);
            Site& site = params.sites.back();
            if (site.has_tail)
                throw InputError(line.where + "pump_tail given twice");
            site.tail_share = number(line, 1);
            site.tail_tau = number(line, 2);
            if (site.tail_share < 0 || site.tail_share >= 1)
                throw InputError(line.where + "pump_tail's share must be at least 0 and below 1");
            if (site.tail_tau < 0 || (site.tail_share > 0 && !(site.tail_tau > 0)))
                throw InputError(line.where + "pump_tail needs a positive time constant");
            site.has_tail = true;
        } else if (record == "noise") {
            arity(line, 4);
            const std::string& source = line.fields[1];
            const std::string& kind = line.fields[2];
            NoiseKind parsed;
            if (kind == "timing")
                parsed = NoiseKind::timing;
            else if (kind == "current")
                parsed = NoiseKind::current;
            else if (kind == "series")
                parsed = NoiseKind::series;
            else if (kind == "freq")
                parsed = NoiseKind::freq;
            else
                throw InputError(line.where + "noise kind " + kind + " is not timing, current, series or freq");
            if (source.find_first_not_of("abcdefghijklmnopqrstuvwxyz0123456789_") != std::string::npos)
                throw InputError(line.where + "noise source " + source + " is not a lower-case name");
            if (kinds.back().count(source) && kinds.back()[source] != parsed)
                throw InputError(line.where + "noise source " + source + " changes its kind");
            kinds.back()[source] = parsed;
            const double freq = number(line, 3);
            const double psd = number(line, 4);
            if (!(freq > 0) || psd < 0)
                throw InputError(line.where + "noise needs a positive frequency and a density of at least 0");
            noise.back()[source].add({freq, psd});
        } else {
            throw InputError(line.where + "unknown record " + record);
        }
    }

    // every scalar once
    if (corner.empty())
        throw InputError(name + ": no corner record");
    if (!have_window)
        throw InputError(name + ": no window record");
    for (const auto& record : scalars)
        if (!scalar.count(record))
            throw InputError(name + ": no " + record + " record");
    params.corner = corner;
    params.vdd = scalar["vdd"];
    params.temp = scalar["temp"];
    params.fref = scalar["fref"];
    params.pfd_reset = scalar["pfd_reset"];
    if (!params.divider_delays.empty()) {
        if (have_delay)
            throw InputError(name + ": divider_delay given both alone and by modulus");
        for (int modulus = 5; modulus <= 10; ++modulus)
            if (!params.divider_delays.count(modulus))
                throw InputError(name + ": no divider_delay of modulus " + std::to_string(modulus));
        params.divider_delay = params.divider_delays.at(10);
    } else if (!have_delay) {
        throw InputError(name + ": no divider_delay record");
    }
    params.r1 = scalar["r1"];
    params.c1 = scalar["c1"];
    params.c2 = scalar["c2"];
    params.precharge_fast = scalar["precharge_fast"];
    params.precharge_mid = scalar["precharge_mid"];
    params.precharge_tau = scalar["precharge_tau"];
    for (const char* positive : {"fref", "r1", "c1", "c2", "precharge_tau", "vdd"})
        if (!(scalar[positive] > 0))
            throw InputError(name + ": " + positive + " must be positive");
    if (params.pfd_reset < 0 || params.divider_delay < 0)
        throw InputError(name + ": pfd_reset and divider_delay cannot be negative");

    // tables
    const double fast = params.window_fast;
    const double slow = params.window_slow;
    for (int band = 0; band < band_count; ++band) {
        Points& points = curves[std::size_t(band)];
        const std::string what = name + ": curve of band " + std::to_string(band);
        if (only_band >= 0 && band != only_band && points.rows.empty())
            continue;
        if (points.rows.size() < 2)
            throw InputError(what + " has " + std::to_string(points.rows.size()) + " points, needs 2");
        points.sort(what);
        check_span(points, what, fast, slow);
        for (std::size_t i = 1; i < points.rows.size(); ++i)
            if (!(points.rows[i][1] < points.rows[i - 1][1]))
                throw InputError(what + " does not slow as vctl rises at " +
                                 std::to_string(points.rows[i][0]) + " V");
        params.ring[std::size_t(band)] = Curve(points.column(0), points.column(1));
    }
    pump.sort(name + ": pump");
    check_span(pump, name + ": pump", fast, slow);
    params.source = Table(pump.column(0), pump.column(1));
    params.sink = Table(pump.column(0), pump.column(2));
    leak.sort(name + ": leak");
    check_span(leak, name + ": leak", fast, slow);
    params.leak = Table(leak.column(0), leak.column(1));
    // sites
    for (std::size_t index = 0; index < params.sites.size(); ++index) {
        Site& site = params.sites[index];
        const std::string what = index ? name + ": point " + std::to_string(index) : name;
        if (site.placed && !site.has_lag && !site.has_tail && noise[index].empty())
            throw InputError(what + " holds no record");
        for (const auto& [source, kind] : kinds[index])
            if (kind == NoiseKind::freq && !(site.noise_ring > 0))
                throw InputError(what + ": frequency noise of " + source + " needs the noise_ring record");
        for (auto& [source, points] : noise[index]) {
            points.sort(what + ": noise " + source);
            site.noise.push_back({source, kinds[index][source], points.column(0), points.column(1)});
        }
    }
    const auto first = std::find_if(params.sites.begin(), params.sites.end(), [](const Site& site) { return site.placed; });
    return first == params.sites.end() ? at_point(params, -1, 0) : at_point(params, first->band, first->vctl);
}

double Params::delay(int modulus) const
{
    const auto found = divider_delays.find(modulus);
    return found == divider_delays.end() ? divider_delay : found->second;
}

namespace {

// the placed sites that hold a record, as the one at the very point, else the nearest in vctl below and above
struct Bracket {
    const Site* exact = nullptr;
    const Site* low = nullptr;
    const Site* high = nullptr;
    const Site* unplaced = nullptr;
};

template <typename Has>
Bracket bracket(const std::vector<Site>& sites, int band, double vctl, Has has)
{
    Bracket found;
    for (const Site& site : sites) {
        if (!has(site))
            continue;
        if (!site.placed) {
            found.unplaced = &site;
            continue;
        }
        if (site.band == band && site.vctl == vctl)
            found.exact = &site;
        if (site.vctl <= vctl && (!found.low || site.vctl > found.low->vctl))
            found.low = &site;
        if (site.vctl >= vctl && (!found.high || site.vctl < found.high->vctl))
            found.high = &site;
    }
    return found;
}

// share of the way from low to high at vctl, 0 where the two sites coincide in vctl
double share_at(const Site& low, const Site& high, double vctl)
{
    return high.vctl > low.vctl ? (vctl - low.vctl) / (high.vctl - low.vctl) : 0.0;
}

// noise between two sites, linear in vctl; a ring's frequency noise relative to its frequency
void blend_noise(const Site& low, const Site& high, double share, Params& result)
{
    result.noise_ring = (1 - share) * low.noise_ring + share * high.noise_ring;
    result.noise.clear();
    if (low.noise.size() != high.noise.size())
        throw InputError("the noise sites at " + std::to_string(low.vctl) + " and " + std::to_string(high.vctl) +
                         " V hold different sources");
    for (std::size_t i = 0; i < low.noise.size(); ++i) {
        const NoiseSource& a = low.noise[i];
        const NoiseSource& b = high.noise[i];
        if (a.name != b.name || a.kind != b.kind)
            throw InputError("the noise sites at " + std::to_string(low.vctl) + " and " + std::to_string(high.vctl) +
                             " V hold different sources");
        NoiseSource mixed{a.name, a.kind, a.freq, {}};
        for (double freq : a.freq) {
            if (a.kind == NoiseKind::freq) {
                const double relative = (1 - share) * a(freq) / (low.noise_ring * low.noise_ring) +
                                        share * b(freq) / (high.noise_ring * high.noise_ring);
                mixed.psd.push_back(relative * result.noise_ring * result.noise_ring);
            } else {
                mixed.psd.push_back((1 - share) * a(freq) + share * b(freq));
            }
        }
        result.noise.push_back(std::move(mixed));
    }
}

// the two sites to blend for a record: the one at the point twice, else those either side, else the
// nearer one held beyond the outermost; none when no placed site has it
std::pair<const Site*, const Site*> ends_of(const Bracket& found)
{
    if (found.exact)
        return {found.exact, found.exact};
    if (found.low && found.high)
        return {found.low, found.high};
    const Site* only = found.low ? found.low : found.high;
    return {only, only};
}

}

Params at_point(const Params& params, int band, double vctl)
{
    Params result = params;

    const Bracket lag = bracket(params.sites, band, vctl, [](const Site& site) { return site.has_lag; });
    const auto [lag_low, lag_high] = ends_of(lag);
    if (lag_low) {
        const double share = share_at(*lag_low, *lag_high, vctl);
        result.ring_lag = (1 - share) * lag_low->ring_lag + share * lag_high->ring_lag;
    } else {
        result.ring_lag = lag.unplaced ? lag.unplaced->ring_lag : 0;
    }

    const Bracket tail = bracket(params.sites, band, vctl, [](const Site& site) { return site.has_tail; });
    const auto [tail_low, tail_high] = ends_of(tail);
    if (tail_low) {
        const double share = share_at(*tail_low, *tail_high, vctl);
        result.tail_share = (1 - share) * tail_low->tail_share + share * tail_high->tail_share;
        result.tail_tau = (1 - share) * tail_low->tail_tau + share * tail_high->tail_tau;
    } else {
        result.tail_share = tail.unplaced ? tail.unplaced->tail_share : 0;
        result.tail_tau = tail.unplaced ? tail.unplaced->tail_tau : 0;
    }

    const Bracket noise = bracket(params.sites, band, vctl, [](const Site& site) { return !site.noise.empty(); });
    const auto [noise_low, noise_high] = ends_of(noise);
    if (noise_low) {
        blend_noise(*noise_low, *noise_high, share_at(*noise_low, *noise_high, vctl), result);
    } else {
        result.noise = noise.unplaced ? noise.unplaced->noise : std::vector<NoiseSource>{};
        result.noise_ring = noise.unplaced ? noise.unplaced->noise_ring : 0;
    }
    return result;
}

Params read_params(const std::string& path, int band)
{
    std::ifstream in(path);
    if (!in)
        throw InputError(path + ": cannot open");
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad())
        throw InputError(path + ": read error");
    return parse_params(text.str(), path, band);
}

}
