# Running a Magic script headless for the tests, with extra environment entries

proc magic_run {script environment} {
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    dict for {name value} $environment {
        set ::env($name) $value
    }
    set code [catch {exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null 2>@1} text]
    dict for {name value} $environment {
        unset ::env($name)
    }
    return [list $code $text]
}
