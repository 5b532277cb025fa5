BEGIN {
    files = ARGC - 1
}

$1 ~ /^[a-z][a-z0-9_]*$/ && $2 == "=" && NF == 3 {
    if ($3 !~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/) {
        printf "sample_stats: %s line %d, %s is not a number\n", FILENAME, FNR, $3 > "/dev/stderr"
        failed = 1
        exit 1
    }
    if (!($1 in count))
        order[++names] = $1
    count[$1]++
    sum[$1] += $3
    squares[$1] += $3 * $3
    if (!($1 in least) || $3 + 0 < least[$1])
        least[$1] = $3 + 0
    if (!($1 in greatest) || $3 + 0 > greatest[$1])
        greatest[$1] = $3 + 0
}

END {
    if (failed)
        exit 1
    if (names == 0) {
        print "sample_stats: no figures found" > "/dev/stderr"
        exit 1
    }
    for (i = 1; i <= names; i++) {
        if (count[order[i]] != files) {
            printf "sample_stats: %s is in %d of %d logs\n", order[i], count[order[i]], files > "/dev/stderr"
            exit 1
        }
    }
    printf "%-20s %4s %12s %12s %12s %12s %12s %12s\n", "figure", "n", "mean", "sigma", "mean-3sigma", "mean+3sigma", "least", "greatest"
    for (i = 1; i <= names; i++) {
        name = order[i]
        n = count[name]
        mean = sum[name] / n
        variance = n > 1 ? (squares[name] - n * mean * mean) / (n - 1) : 0
        sigma = variance > 0 ? sqrt(variance) : 0
        printf "%-20s %4d %12.6g %12.6g %12.6g %12.6g %12.6g %12.6g\n", name, n, mean, sigma, mean - 3 * sigma, mean + 3 * sigma, least[name], greatest[name]
    }
}
